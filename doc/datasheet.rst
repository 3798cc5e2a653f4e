rrbuf datasheet
===============

rrbuf is a rail-to-rail input and output unity-gain buffer for IHP SG13G2, built from sg13_hv devices for the
2.5 V to 3.6 V rail and -40 C to 85 C. It drives 10 pF in parallel with 10 kOhm to mid-supply, which is the
sampling capacitor of the ADC it feeds. Every figure on this page comes from the schematic (no layout has been
extracted yet), from the run `signoff run signoff/rrbuf.toml` of this revision, unless a paragraph names
another run.

Operation
---------

The input stage has an N pair and a P pair, each biased at Iref = 10 uA in mid-range. Near VSS a current switch
(MSN) on the N tail takes the N pair's tail current and a PMOS 1:3 mirror adds three times that current to the P
tail, so the P pair ends at 4 Iref. Near VDD the P side does the same through MSP and an NMOS 1:3 mirror. With
both pairs in strong inversion gm follows sqrt(Ip) + sqrt(In), which is 2 sqrt(Iref) in mid-range and at either
rail, with a ripple in the transitions. The pairs feed a folded cascode with 50 uA sources per side and a
degenerated bottom mirror. A floating class-AB control sets the output pair's gates VGP and VGN, and two Miller
capacitors from OUT to the cascode sources (DN2 and DP2) compensate the loop.

=========================  ==========================================================
Pin                        Function
=========================  ==========================================================
INP, INN                   inputs, VSS to VDD; INN tied to OUT as a buffer
OUT                        output into 10 pF in parallel with 10 kOhm to VDD/2
PD                         power-down, asserted high (VDD-level CMOS)
IBIAS                      5 uA into the IP; shunted to VSS in power-down
VDD, VSS                   2.5 V to 3.6 V
=========================  ==========================================================

Characteristics
---------------

Worst value over the five corners, and the value at tt (3.0 V, 27 C).

==============================================  ============  ===========  ===========  ==========
Figure                                          Limit         tt           worst        at
==============================================  ============  ===========  ===========  ==========
UGF over VCM, least (MHz)                       >= 3          4.18         3.61         ss_hot
UGF over VCM, largest (MHz)                                   5.48         7.06         ff_cold
UGF ratio                                       <= 1.5        1.31         1.32         ff_hot
phase margin, follower (deg)                    >= 55         68.5         62.6         ff_hot
gain margin, follower (dB)                                    12.7         9.3          ff_cold
DC gain at mid common mode (dB)                 >= 80         88.9         83.8         ff_cold
swing to VDD (mV)                               <= 150        12.4         16.1         ss_hot
swing to VSS (mV)                               <= 150        12.8         16.8         ss_hot
offset sigma, 30 samples (mV)                   <= 3          1.63         1.63         tt
supply current (uA)                             <= 350        179          187          ss_hot
power-down current (uA)                         <= 1          0.004        0.009        ss_hot
settling of a 0.2 V to VDD - 0.2 V step (us)    <= 2          0.50         0.67         ff_hot
settling of a 0.3 V step near a rail (us)                     0.18         0.22         ss_hot
wake-up (us)                                    <= 10         1.58         1.62         ss_cold
input-stage current (uA)                        <= 55         52.3         54.1         ff_cold
input noise at 1 kHz (nV/rtHz)                  (<= 60)       161          183          ff_hot
==============================================  ============  ===========  ===========  ==========

The supply-current row holds at tt alone. The noise row is a stretch goal and is missed: flicker noise of the
summing stage dominates at 1 kHz. The largest UGF at ff_cold is 7.06 MHz. The UGF error of the real-number model
and its THD are not measured because the model is not built yet.

Sizing against the classic three-times-mirror stage
---------------------------------------------------

The N/P width ratio comes from this kit's mobilities at the pairs' own bias. At 5 uA per device and gm/ID
near 10 per volt, an sg13_hv PMOS needs about 3.4 times the W/L of an NMOS, so the N pair is 13/4 um (W/L 3.25)
and the P pair 22/2 um (W/L 11). At tt in mid-range the pairs give 47 uS and 51 uS per device. Their areas
(52 um2 and 44 um2) put their share of the offset near 0.8 mV, estimated from the kit's threshold mismatch coefficients.

The switch thresholds come from replicas. VSWN is a replica of MSN at its full-current density stacked on a
triode leg that stands in for the tail's saturation voltage, and VSWP is the PMOS copy referred to VDD, so both
follow threshold and supply. Switch beta is half that of one pair device. At 2.5 V and slow process the
window in which both switches are off closes: at ss_cold in mid-range MSN carries 2.2 uA and MSP 3.0 uA. Each
pair then runs near 16 uA and the loop gain of the two mirrors, 9ab, stays near 0.2, so there is no runaway
and the UGF ratio is 1.25 there. Switch beta must stay between a quarter and a half of a pair device's. At an
eighth (replicas scaled alike) the UGF ratio reached 1.47 at ss_hot in a run outside CI.

The mirror gain stays at three, with three output units and one diode unit of equal size (L = 4 um) and the
diode unit between the outputs. Longer units than the 1 um minimum were needed because channel-length
modulation raised the gain to about 3.2, which pushed the input-stage current over 5.5 Iref.

Power-down
----------

PD pulls VBN, VSWN and VCN to VSS and VBP, VSWP and VCP to VDD, shunts IBIAS to VSS, pulls VGP to VDD and VGN
to VSS, and leaves OUT to the load. rrbuf_sum has no PD pin, so it senses the fall of VBN and then switches off
its class-AB gate lines and its local source bias. Without that the class-AB pair would conduct between the
pulled-apart gate nodes. The power-down current is 9 nA at worst (ss_hot), and IBIAS sits at 8 mV or less.

Voltage ratings
---------------

The SG13G2 process specification rates sg13_hv devices for 3.3 V, so at 3.6 V these devices see more than their
rating (the benches print vgs_max_v and vds_max_v, 3.6 V at the ff corners):

- the PD inverter, with VDD across one device's gate and the other's drain;
- the output pair at the swing limits, with VDD less about 10 mV drain to source;
- the class-AB pair in power-down, with VGP at VDD and VGN at VSS;
- the gate pull-offs in power-down release, briefly.

The input pairs reach about 3.25 V drain to source with the common mode at the far rail (N pair near VSS,
P pair near VDD). This is estimated from the operating points, not printed by a bench.

What is not done
----------------

The input-stage layout, the extracted-core runs of the UGF rows, the real-number model, the layout fault, our
own LU.b and wide-metal rule script, the runs at the range crossings and a 300-sample offset run are not done.
signoff/pending lists each.
