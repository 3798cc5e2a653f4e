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
UGF over VCM, least (MHz)                       >= 3          4.21         3.66         ss_hot
UGF over VCM, largest (MHz)                                   5.30         6.93         ff_cold
UGF ratio                                       <= 1.5        1.26         1.28         ff_hot
phase margin, follower (deg)                    >= 55         68.3         66.0         ff_cold
gain margin, follower (dB)                                    13.6         10.0         ff_cold
DC gain at mid common mode (dB)                 >= 80         93.0         85.2         ff_hot
DC gain, every corner at 2.5 V (dB)             >= 80         93.7         81.8         ff_hot
swing to VDD (mV)                               <= 150        12.4         16.1         ss_hot
swing to VSS (mV)                               <= 150        12.8         16.8         ss_hot
offset sigma, 30 samples (mV)                   <= 3          1.63         1.63         tt
supply current (uA)                             <= 350        195          203          ss_hot
power-down current (uA)                         <= 1          0.004        0.009        ss_hot
settling of a 0.2 V to VDD - 0.2 V step (us)    <= 2          0.50         0.63         ff_cold
settling of a 0.3 V step near a rail (us)                     0.18         0.22         ss_hot
wake-up (us)                                    <= 10         1.58         1.62         ss_cold
input-stage current (uA)                        <= 55         52.3         54.1         ff_cold
input noise at 1 kHz (nV/rtHz)                  (<= 60)       161          183          ff_hot
==============================================  ============  ===========  ===========  ==========

The supply-current row holds at tt alone. The noise row is a stretch goal and is missed: at tt and 1 kHz the
largest output-noise contributions in the .noise run are the flicker noise of the bottom mirror, then of the
top sources, then of the N pair. The UGF error of the real-number model and its THD are not measured because
the model is not built yet.

Offset with 300 samples
-----------------------

`make mismatch` runs the offset bench with 300 fixed-seed samples at tt. It gave a sigma of 1.94 mV (from
-5.80 mV to +5.28 mV), against 1.63 mV for the 30 samples of the sign-off row. Both are from the schematic.

Range crossings
---------------

`make crossings` runs the openloop, loopgain, step, istage, startup and swing benches once, outside CI, at the
corners that the ranges allow beyond the five sign-off corners: ff at 2.5 V and 85 C, ss at 3.6 V and -40 C, ss
at 2.5 V and 85 C with bcs passives, and ff at 3.6 V and -40 C with wcs passives. Every figure met its limit in
the last run, on the schematic:

==================  ========  =======  ======  ======  =======  =======  ======  ========
Crossing            UGF min   ratio    a0      PM      settle   wake     istage  swing
                    (MHz)              (dB)    (deg)   (us)     (us)     (uA)    (mV)
==================  ========  =======  ======  ======  =======  =======  ======  ========
ff, 2.5 V, 85 C     4.42      1.19     81.8    65.4    0.49     1.41     51.6    14.5
ss, 3.6 V, -40 C    4.31      1.25     104.3   70.0    0.69     1.72     53.4    14.8
ss, bcs, 85 C       4.39      1.24     93.2    65.4    0.49     1.61     51.1    16.7
ff, wcs, -40 C      4.53      1.26     89.6    69.3    0.78     1.55     54.1    9.8
==================  ========  =======  ======  ======  =======  =======  ======  ========

An earlier crossing run, before the output pair's idle current was raised to its present value, gave 72.8 dB of
DC gain at ff, 2.5 V and 85 C. The project row dc_gain_low_supply now holds the gain at 2.5 V at every corner.
Its margin there is small (81.8 dB), because the output cascodes sit near the edge of saturation at ff and
85 C. Raising the output pair's idle current further lifted that gain to 87.5 dB in a trial run, but took the
idle current to 71 uA at ff_hot and the least UGF near VDD down to 3.83 MHz, so it was not kept. Lighter
degeneration (1.0 kOhm) gave 82.4 dB there and raised the offset sigma to 1.86 mV, so it was not kept either.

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
and the UGF ratio is 1.22 there. Switch beta must stay between a quarter and a half of a pair device's. At an
eighth (replicas scaled alike) the UGF ratio reached 1.39 at ss_hot and 1.37 at ss_cold in a run outside CI,
against 1.29 and 1.27 at a quarter, with the input-stage current near 50 uA in all four cases.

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
- the class-AB pair in power-down, with VGP at VDD and VGN at VSS.

The input pairs stay just below the rating. With the common mode at the far rail at ff_cold (3.6 V) the idle N
pair has 3.16 V from drain to source and the idle P pair 3.10 V, read from the openloop bench's operating points
at VCM = 0 and VCM = VDD. No bench prints these two.

What is not done
----------------

The input-stage layout, the extracted-core runs of the UGF rows, the real-number model, the layout fault, the
Miller-size fault's entry against the model, and our own LU.b and wide-metal rule script are not done.
signoff/pending lists each.
