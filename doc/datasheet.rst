rrbuf datasheet
===============

rrbuf is a rail-to-rail input and output unity-gain buffer for IHP SG13G2, built from sg13_hv devices for the
2.5 V to 3.6 V rail and -40 C to 85 C. It drives 10 pF in parallel with 10 kOhm to mid-supply, which is the
sampling capacitor of the ADC it feeds. It has a low-power mode (LP) at a quarter of the current, and two
buffers can share one sampling capacitor, one awake and one in power-down. Every block is drawn, and the top
cell is a hard macro of 0.113 mm2 with a LEF abstract (see Layout). The Characteristics table, the sections
Layout and Schematic and whole extraction, and the README's results come from the run `signoff run
signoff/rrbuf.toml` (and the other configurations in signoff/) in CI's `.ci/run` at commit ecb3263 (a fresh
clone), which simulates the whole extraction (Magic, wiring capacitance only). The CI runs at a73142d and
1e97caf gave the same figures on the same netlists, but for the LP wake-up, which they run at ff_hot (6.68 us)
instead of ss_hot (5.84 us), and LU.b, which layout/rules.py measures exactly since 1e97caf. The model's rows
after its output stage was added (Real-number model, Sampling kick) come from the run at 1e97caf. The other sections keep the
figures of the CI run at commit 1793a0a, which simulated the extracted input stage with the schematic bias
block, summing stage and output stage, unless a paragraph names another run. The LP figures at corners where CI no
longer runs them come from the CI run at commit 2f69b61, on the 1793a0a netlists, which ran every LP row at all
five corners. Figures marked first
cut come from the CI run at commit 7964cbf, on the extracted first-cut core, before the quiet redesign
(doc/failures.rst, "Quiet redesign"). Figures marked model come from the real-number model (model/rrbuf.sv) in
Icarus, with parameters from block runs of the same corner.

Operation
---------

The input stage has an N pair (21/6.5 um) and a P pair (38.5/3.5 um), each biased at Iref = 10 uA in mid-range.
Near VSS a current switch (MSN) on the N tail takes the N pair's tail current and a PMOS 1:3 mirror adds three
times that current to the P tail, so the P pair ends at 4 Iref. Near VDD the P side does the same through MSP
and an NMOS 1:3 mirror. With both pairs in strong inversion gm follows sqrt(Ip) + sqrt(In), which is 2
sqrt(Iref) in mid-range and at either rail, with a ripple in the transitions. The pairs feed a folded cascode
with 50 uA top sources per side over 5.5 kOhm of degeneration and a bottom mirror over 3.6 kOhm. A floating
class-AB control sets the output pair's gates VGP and VGN, and two Miller capacitors from OUT to the cascode
sources (DN2 and DP2) compensate the loop. The bias block's PD and PDB lines switch off the bias, summing and
output stages together.

LP switches three more reference units in beside the reference diode, so every unit current falls to a
quarter (see Low-power mode). In power-down the folding nodes DN1 and DN2 are held at VDD and DP1 and DP2 at
VSS, so a sleeping buffer can sit on a node that another buffer drives (see Shared node).

=========================  ==========================================================
Pin                        Function
=========================  ==========================================================
INP, INN                   inputs, VSS to VDD; INN tied to OUT as a buffer
OUT                        output into 10 pF in parallel with 10 kOhm to VDD/2
PD                         power-down, asserted high (VDD-level CMOS)
LP                         low-power mode, asserted high (VDD-level CMOS)
IBIAS                      5 uA into the IP; shunted to VSS in power-down
VDD, VSS                   2.5 V to 3.6 V
=========================  ==========================================================

Characteristics
---------------

Worst value over the five corners and the value at tt (3.0 V, 27 C), both on the whole extraction (every block
drawn), with the first cut's value at tt for comparison.

==============================================  ============  =========  =========  =========  ==========
Figure                                          Limit         tt         tt         worst      at
                                                              first cut
==============================================  ============  =========  =========  =========  ==========
UGF over VCM, least (MHz)                       >= 3          4.20       4.09       3.44       ss_hot
UGF over VCM, largest (MHz)                                   5.29       5.13       6.72       ff_cold
UGF ratio                                       <= 1.5        1.26       1.25       1.31       ss_cold
input-stage gm ratio (gm bench)                 <= 1.5        1.22       1.22       1.27       ss_hot
phase margin, follower (deg)                    >= 55         68.4       64.7       62.3       ff_cold
gain margin, follower (dB)                                    14.0       12.1       11.3       ff_cold
DC gain at mid common mode (dB)                 >= 80         93.0       96.9       82.9       ff_hot
DC gain, every corner at 2.5 V (dB)             >= 80         93.7       99.3       85.0       ff_hot
swing to VDD (mV)                               <= 150        12.4       24.9       32.4       ss_hot
swing to VSS (mV)                               <= 150        12.8       9.0        12.2       ss_hot
offset sigma, 30 samples (mV)                   <= 3          1.88       0.90       0.90       tt
offset step across the handover (mV)            (0.15)                   -0.144     -0.401     ss_cold
offset step sigma, 30 samples (mV)              <= 1.5                   1.22       1.22       tt
supply current (uA)                             <= 350        195        248        258        ss_hot
output pair's least current over VCM (uA)                                68.5       62.6       ss_cold
input pairs' largest VDS (V)                                             2.39       3.07       ff_cold
power-down current (uA)                         <= 1          0.004      0.011      0.013      ss_hot
settling of a 0.2 V to VDD - 0.2 V step (us)    <= 2          0.62       0.61       0.68       ff_hot
settling of a 0.3 V step near a rail (us)                     0.18       0.22       0.25       ss_hot
wake-up (us)                                    <= 10         1.60       3.04       3.30       ss_cold
input-stage current (uA)                        <= 55         52.3       51.1       53.1       ff_cold
input noise at 1 kHz (nV/rtHz)                  (<= 60)       161        103.7      121.1      ff_hot
model UGF error against the transistors (%)     <= 10         3.55       2.42       5.68       ss_cold
model least UGF (MHz)                           >= 3          4.24       4.13       3.51       ss_hot
model kick settling error, near the rails (%)   <= 20                    22.3       42.4       ff_hot
THD on the model, 1 kHz follower (dB)           (<= -60)      -97.1      -90.2      -79.0      ss_cold
least pair fT over the largest UGF              >= 3                     3.91       3.20       ff_cold
bottom mirror's pole over the largest UGF       >= 2.7                   3.26       2.83       ff_cold
==============================================  ============  =========  =========  =========  ==========

The supply-current row holds at tt alone; its worst value is that of the supply bench at the other corners. The
noise and THD rows are stretch goals. Noise is missed (see Noise below) and THD is met on the model. The model's
least UGF, its kick settling, the pair fT ratio, the mirror-pole ratio and the two offset-step rows are project
rows (model_ugf_min, model_kick, pair_ft_ratio, mirror_pole_ratio, offset_step and offset_step_sigma), and the
first cut had no bench for the last five. model_kick is missed and stands in signoff/pending (see Sampling
kick), and the model rows come from the CI run at 1e97caf. offset_step is a stretch row (its limit in brackets), missed at ss_cold and ff_cold (see Offset across the
handover). The output pair's current and the pairs' drain-source voltage have no row.

Drawing the bias, summing and output stages took the least phase margin from 63.6 to 62.3 degrees (ff_cold) and
the least UGF from 3.49 to 3.44 MHz (ss_hot), against the CI run at 1793a0a, where only the input stage was
extracted (see Schematic and whole extraction). Against the CI run at 822c0dc, before the modes, the least phase margin fell from 68.2 to 63.6 degrees (ff_cold)
and the least gain margin from 14.6 dB (ff_hot) to 11.2 dB (ff_cold), through the gate capacitors that keep LP
from ringing (doc/failures.rst, "Low-power ring of the cascoded Miller loops"). The DC gain at ff_hot reads 82.6
dB against 92.0 dB, because the old figure came from a net conductance near zero on the gate nodes, which the
cascode on the class-AB NMOS removed (doc/failures.rst, "Inverted low-frequency gain"). The offset sigma fell
from 1.17 mV to 0.87 mV over the same 30 samples.

.. image:: ugf_vcm.png

The curves on this page come from the bench folders of the CI run at commit ecb3263 on the whole extraction
(`make plots`). The UGF curves come from its openloop bench at tt, ss_hot and ff_cold at full power, and from
a schematic run at tt outside CI, in which no block carries wiring. That run gives 4.160 MHz to 5.216 MHz,
against 4.093 MHz to 5.130 MHz on the whole extraction, so the wiring lowers the UGF by 1.6 % to 1.7 %.

Supply current by block
-----------------------

The supply bench splits the quiescent current of the follower at mid-supply between the blocks. It runs a copy
of the buffer (benches/blocks.inc) with every block on its own supply pins beside the top cell, at the same
input, and reads each block's current from its own pins. Inside rrbuf_sum, which is one block with two budget
lines, the top sources and the class-AB stacks are told apart by the source currents of their devices. The
shares must add up to the top cell's supply current within 10 nA, or the bench fails. Figures in uA:

==========================  ======  ======  =======  ======  =======  =======  =======
Share                       Budget  tt      ss_cold  ss_hot  ff_cold  ff_hot   LP, tt
==========================  ======  ======  =======  ======  =======  =======  =======
bias block                  15      26.0    25.6     25.6    26.7     26.4     10.5
input stage                 50      10.5    21.7     23.9    10.7     10.6     2.6
summing sources             60      112.7   110.6    110.8   115.4    114.4    28.4
class-AB stacks             10      25.8    20.5     24.0    26.5     26.4     6.5
output pair                 40      70.9    68.6     72.2    74.5     75.2     18.7
whole buffer                175     245.9   246.9    256.4   253.8    253.0    66.7
==========================  ======  ======  =======  ======  =======  =======  =======

Each share is the current that its devices draw from VDD:

- bias block: the five 5.2 uA legs that make VBP, VSWN, VSWP, VCN and VCP. The specification's 15 uA counts
  the 5 uA reference, which here comes from the bench and is not in the share. Each cascode and switch
  voltage has a replica leg of its own, which the budget did not count.
- input stage: the P tail and the PMOS 1:3 mirror. The N pair draws its current through the top sources, so
  it falls in the summing share. Its budget of 50 uA applies with the common mode at a rail, which the istage
  bench covers (istage_current). At 2.5 V the share is 22 uA to 24 uA at mid-supply, because the switch window
  is closed there (design review finding 15): MSN already carries about 3 uA, and the PMOS mirror draws four
  times that.
- summing sources: the two top sources at 51 uA each and their 10 uA gate-line replica (XMBS). Each source
  carries 4 Iref for one N device while slewing plus 10 uA (design review finding 5), which the plan's 100 uA
  already counts. The replica leg came with the quiet redesign's degenerated gate line.
- class-AB stacks: two stacks of 10 uA each, where the budget counts one, and the 5 uA leg of three NMOS
  diodes that sets the gate VABC of the cascode on the class-AB NMOS (see Sizing).
- output pair: the output PMOS. The stacks set the pair's current through replicas at 1/8 of the output
  devices' width, so it idles near 8 x 10 uA. The quiet redesign doubled it so that MOP's VSG (0.83 V) leaves
  the degenerated top stack its drop, and it stays there because it sets the second pole (design review C1).

In LP every share falls to about a quarter but the bias block's, which keeps its 5 uA VBP leg (design review
C4) while its four replica legs fall to a quarter. The LP supply current is 66.7 uA at tt against the project's
70 uA row (supply_current_lp).

The output pair's current over the common mode comes from a DC sweep of the copy's common mode from VSS to VDD
in 10 mV steps with OUT at mid-supply, as in the openloop bench. It rises with the common mode from where the P
pair runs alone. Its least (out_min_ua) lies at VCM = 0 at every corner: 59.8 uA at ss_cold, 63.3 uA at ss_hot,
65.9 uA at tt, 69.4 uA at ff_cold and 70.1 uA at ff_hot (17.4 uA in LP at tt). Both output devices carry the
same current there, to within the load's current from OUT's error. The architecture's phase-margin budget
assumed a class-AB floor of 25 uA, which the design keeps at full power with a wide margin.

Low-power mode
--------------

LP (asserted high, VDD-level CMOS) switches three more reference units in beside the reference diode, so the
5 uA at IBIAS sets a quarter of the unit current and every copy in every block runs at a quarter. The VBP leg
keeps its 5 uA through three more sinks and three more diodes switched in beside its own, so VBP and the lines
after it charge as fast as at full power after a PD release. Three things keep the stage's headroom and its
stability at a quarter current:

- Every degeneration rppd has an LP segment of three times its squares, shorted at full power by a switch in
  triode (PMOS 40/0.5 um on the top sources, NMOS 20/0.6 um on the bottom mirror, and scaled copies on the VBS,
  VCN and VCP replicas), so the degeneration drops stay as at full power. FB - VGN with the N pair alone, which
  the floating source needs above zero, is then the same in both modes (table below).
- The triode devices of the VCN and VCP replica legs are twice as long in LP. Left at a quarter of their drop,
  the bottom mirror fell into triode with the P pair alone at ss_cold; at the full drop, the cascodes did at
  ff_hot (doc/failures.rst, "Low-power cascode bias").
- The gate capacitors on VGP and VGN (0.49 pF each) keep the loops that the Miller capacitors close round the
  output devices from ringing when the cascodes run at a quarter current and the output device carries the
  load's current (doc/failures.rst, "Low-power ring of the cascoded Miller loops").

The first table gives each figure's worst value over the five corners in both modes, from the CI run, and the
second the power-down figures. The LP rows and their limits are the project's; every row of the specification
holds with LP low.

==============================================  ==========  ====================  ====================
Figure                                          Limit       full power            LP
==============================================  ==========  ====================  ====================
UGF over VCM, least (MHz)                       >= 3, 0.75  3.49 (ss_hot)         1.23 (ss_hot)
UGF over VCM, largest (MHz)                                 6.80 (ff_cold)        2.73 (ff_cold)
UGF ratio                                       <= 1.5      1.31 (ss_hot)         1.34 (ff_hot)
phase margin, follower (deg)                    >= 55       63.6 (ff_cold)        68.6 (ff_cold)
gain margin, follower (dB)                                  11.2 (ff_cold)        14.7 (ff_cold)
DC gain at mid common mode (dB)                 >= 80       82.6 (ff_hot)         89.4 (ff_hot)
swing to VDD (mV)                               <= 150      32.9 (ss_hot)         32.3 (ss_hot)
swing to VSS (mV)                               <= 150      12.1 (ss_hot)         11.7 (ss_hot)
offset sigma, 30 samples at tt (mV)             <= 3        0.87                  0.74
supply current at tt (uA)                       350, 70     245.9                 66.7
settling of a 0.2 V to VDD - 0.2 V step (us)    2, 8        0.73 (ff_hot)         2.19 (ff_hot)
wake-up (us)                                    <= 10       3.18 (ss_hot)         5.49 (ss_hot)
==============================================  ==========  ====================  ====================

Where a limit has two values, the first holds at full power and the second in LP. In power-down:

==============================================  ==========  ====================
Figure                                          Limit       worst
==============================================  ==========  ====================
supply current, 40 us after the PD edge (nA)    <= 1000     13 (ss_hot)
current into OUT, forced from VSS to VDD (nA)   <= 10       0.76 (ff_hot)
current into INP or INN (nA)                    <= 1        0.65 (ff_hot)
IBIAS (mV)                                                  8 (ss_hot)
wake-up, full power / LP (us)                   <= 10       3.18 / 5.49 (ss_hot)
==============================================  ==========  ====================

The power-down rows are pd_current, pd_leakage_out and pd_leakage_in; the wake-up is the startup bench's
slower of its two cases (see Power-down).

CI runs the LP openloop rows at ss_hot and ff_hot, the LP phase margin at ff_cold and the LP wake-up at
ff_hot, where each binds; the LP column's other corners come from the CI run at 2f69b61. On the whole
extraction, `make lp-corners` (run outside CI at commit ecb3263) confirms those corners except the LP wake-up,
which is slowest at ff_hot (6.68 us, after a PD release with the input at 0.2 V) and not at ss_hot (5.84 us),
so the startup_lp row now runs at ff_hot (design review, finding 38).

FB - VGN at VCM = VDD (openloop bench, V):

=========  ==========  ==========
Corner     full power  LP
=========  ==========  ==========
tt         0.082       0.085
ss_cold    0.106       0.104
ss_hot     0.072       0.076
ff_cold    0.095       0.097
ff_hot     0.060       0.067
=========  ==========  ==========

LP cuts every block's current but the bias block's. The supply bench's shares at tt in uA:

==========================  ==========  ======
Share                       full power  LP
==========================  ==========  ======
bias block                  26.0        10.5
input stage                 10.5        2.6
summing sources             112.7       28.4
class-AB stacks             25.8        6.5
output pair                 70.9        18.7
whole buffer                245.9       66.7
==========================  ==========  ======

The mode-change bench runs the follower at 0.2 V, VDD/2 and VDD - 0.2 V and raises and lowers LP through
1 kOhm. OUT is back within 1 mV, with the input-stage current below 5.5 Iref of the new mode, in at most
3.09 us (ss_hot). Entering LP is the slower edge, 3.09 us at worst against 1.16 us for leaving it.

Two UGF readings
----------------

The openloop bench drives INP alone, with INN held by a very slow servo, so it reads the differential gain plus
half the common-mode gain. In the two transitions the current switches steer the tails with the common mode, and
at a few MHz the bottom mirror no longer cancels that current, so the reading's peaks stand a few per cent above
the follower loop's own UGF. The loopgain bench also prints the follower loop's own UGF over its input range
(0.15 V to VDD - 0.15 V). No row holds that second reading. The UGF rows hold the openloop reading.

=========  ==================================  ==================================
Corner     openloop, VSS to VDD                loopgain, follower loop
           least / largest (MHz), ratio        least / largest (MHz), ratio
=========  ==================================  ==================================
tt         4.15 / 5.19, 1.251                  3.49 / 4.94, 1.417
ss_cold    4.38 / 5.72, 1.305                  3.77 / 5.49, 1.455
ss_hot     3.49 / 4.58, 1.312                  2.67 / 4.41, 1.655
ff_cold    5.40 / 6.80, 1.261                  4.58 / 6.44, 1.406
ff_hot     4.17 / 5.31, 1.272                  3.14 / 5.06, 1.609
=========  ==================================  ==================================

The follower loop's own least UGF lies below the openloop reading at every corner, by 16 % at tt and 24 % at
ss_hot, so the openloop reading is not the conservative one for the least UGF. Held to the rows' limits, the
follower loop's figures would miss both at ss_hot (2.67 MHz and a ratio of 1.655) and the ratio at ff_hot (1.609).
They miss both by more at ss, 3.6 V and 85 C. Before the gate capacitors on VGP and VGN the loop read 3.31 MHz and
1.368 at worst (CI run at 822c0dc), and in loopgain runs outside CI on this step's netlists before the gate
capacitors came in, 4.18 MHz and 1.199 at tt against 3.49 MHz and 1.417 with them. The capacitors slow the output
stage where its device runs in triode at the ends of the follower's range (below). No row holds this reading; the
UGF rows hold the openloop reading, and the loss is open in doc/design_review.rst (finding 29).

The two readings part at the ends of the follower's range, because the follower's output sits at its input level.
The figures in the rest of this paragraph and in the list come from the netlists of the CI run at 822c0dc, before
the modes. At VDD - 0.15 V the output PMOS carries the load's 110 uA to 165 uA on top of its idle current, so its
saturation voltage (0.35 V to 0.44 V) is well above the 0.15 V it is given. It runs deep in triode, and its
channel conductance (0.74 mS to 1.23 mS) loads OUT more than the 10 pF does at the UGF. The follower's least UGF
therefore lies at the top of its range at tt, ss_hot and ff_hot (4.17 MHz at 2.85 V, 3.31 MHz at 2.35 V and 3.96
MHz at 3.45 V), where the openloop bench, with OUT at mid-supply, reads 4.78, 3.76 and 4.93 MHz. The output NMOS
at 0.15 V has a lower saturation voltage and conductance, so the bottom end falls less (about 4 % to 6 %). These
runs were made outside CI on the netlists of the CI run, with copies of the two decks:

- the openloop deck with its servo holding OUT at the common mode instead of mid-supply reproduces the fall (12 %
  to 20 % at the top point), and with the AC on INN instead of INP it matches the loopgain bench within 0.4 %
  at every point at all three corners;
- the loopgain deck with the load returned to the input level, so that it draws no current, recovers about 60 %
  of the fall, and OUT's position alone makes the rest;
- the first cut's wider output PMOS (80/0.5 um) recovers 28 % to 39 % of the fall but lowers the loop's UGF
  elsewhere by up to 4.4 %. The first cut's own loop fell by 3.1 % at the top point, against 12 % now.

On those netlists, in mid-range (0.65 V to VDD - 0.65 V), the two readings differ only by the common-mode term
above: the openloop reading stands up to 4.9 % above the loop at its peaks and 1 % to 2.3 % below it in its
valleys, where the openloop bench finds its least at tt and ff_hot.

.. image:: loopgain.png

The loop-gain plot is the loopgain bench's step with the least phase margin over all five corners of the run,
which is at ff_cold. The step response below is the step bench at tt.

.. image:: step.png

Layout
------

rrbuf is a hard macro of 421.4 um x 267.9 um (0.113 mm2, aspect ratio 1.57). The top cell, drawn by
layout/rrbuf.tcl, places the four blocks in three columns: the bias block on the left, the output stage under
the input stage in the middle, and the summing stage on the right. Each block's ports are labelled on its own
Metal4 trunks. A straight Metal5 strap runs from each port up or down to a TopMetal1 line of its net, and the
lines cross the blocks at fixed heights (y = 109 um to 198 um), where no block holds TopMetal1. The supply lines
are 6 um wide. The output stage sits under the input stage because its MIM capacitors hold Metal5 and
TopMetal1 and no strap may cross them; the input stage is shifted so that its trunks fall between the output
stage's straps. The script checks both before it writes the GDS. `make layout` writes every block's GDS, the top
cell's GDS and its LEF abstract (Magic's `lef write -hide`) to build/.

.. image:: rrbuf_layout.png

The picture is made from build/gds/rrbuf.gds by doc/layout.tcl (`make plots`).

===========  ================  ==========  =========  ===========  ========  ==================
Block        Size (um)         Area (um2)  Devices    Wiring (fF)  LU.b     Own row, worst
===========  ================  ==========  =========  ===========  ========  ==================
rrbuf_bias   86.3 x 221.3      19,094      58         1,260        13.3 um  unit error 7.81 %
                                                                             (ff_cold, <= 10)
rrbuf_input  70.3 x 179.8      12,638      136        825          14.1 um  gm ratio 1.271
                                                                             (ss_hot, <= 1.5)
rrbuf_sum    221.0 x 216.3     47,796      99         3,548        16.9 um  13.1 MOhm (ff_hot,
                                                                             >= 10)
rrbuf_out    91.9 x 82.2       7,547       24         116          5.3 um   idle 71.9 to 78.7 uA
                                                                             (40 to 175)
rrbuf        421.4 x 267.9     112,931     319        6,283        16.9 um  phase margin 61.8 deg
                                                                             (ff_cold, >= 55)
===========  ================  ==========  =========  ===========  ========  ==================

Devices are the extraction's elements: one per drawn finger (dummies included), per rppd segment and per MIM
unit. Every sign-off bench simulates each of them, and the 1,069 wiring capacitors between them, so the finger
counts were chosen with CI's time in view: the top sources are five 64 um fingers each, the top cascodes four
80 um fingers, the bottom cascodes four 50 um fingers and the mirror four 27.5 um fingers, and dummies are
single fingers. Bias legs that copy a device of another block are drawn at that device's finger (the cascode
replicas at 50/2 um and 80/2 um, the output-pair replicas at 5/0.5 um and 4.5/0.6 um, the switch replicas at
the input stage's 6.5/16 um and 5.5/8 um), and the replicas' triode legs were lengthened to keep VCN and VCP
within 3 mV of their values before. The straps between the blocks add 534 fF of wiring to the blocks' own 5,749.
Each block is signed off on its own (signoff/rrbuf_bias.toml, rrbuf_sum.toml, rrbuf_out.toml,
rrbuf_input.toml): DRC in the PDK's deck, LVS, extraction, our own rule script, the block's row and a planted
layout fault that fails LVS. signoff/rrbuf_macro.toml does the same for the top cell from its own GDS, with the
LEF checked and the follower's phase margin on the whole extraction at every corner:

===========  =====  =======  =======  =======  =======
Corner       tt     ss_cold  ss_hot   ff_cold  ff_hot
===========  =====  =======  =======  =======  =======
PM (deg)     64.3   63.9     65.1     61.8     62.8
===========  =====  =======  =======  =======  =======

The pins are on TopMetal1 at the cell's left edge, 1.8 um wide (the supplies 6 um). Coordinates are from the
cell's lower-left corner, as in the LEF (build/lef/rrbuf.lef, CLASS BLOCK, SIZE 421.400 BY 267.850, ORIGIN
2.000 0.000):

======  =================  =====================
Pin     y (um)             Layer
======  =================  =====================
IBIAS   123.50 to 125.30   TopMetal1
INN     127.10 to 128.90   TopMetal1
INP     130.70 to 132.50   TopMetal1
LP      134.30 to 136.10   TopMetal1
OUT     141.50 to 143.30   TopMetal1
PD      145.10 to 146.90   TopMetal1
VDD     182.10 to 188.10   TopMetal1
VSS     191.90 to 197.90   TopMetal1
======  =================  =====================

Every pin starts at the cell's left edge. The rest of the cell is covered by obstructions on every
layer up to TopMetal1, and TopMetal2 is free over the whole macro.

Schematic and whole extraction
------------------------------

Every row at tt on the schematics (every block, no wiring) and on the whole extraction (every block drawn, with
its wiring capacitance), both from `make compare-tt` at commit ecb3263 outside CI, beside the worst value over
the corners where CI runs the row and the corner where it lies, from the CI run at ecb3263 (startup_lp from the
run at a73142d). LP rows are read at
tt with LP high. Rows that CI runs at one or two corners (phase_margin_shared at ff_cold, the LP openloop rows at
ss_hot and ff_hot, phase_margin_lp at ff_cold, startup_lp at ff_hot, mode_change at ss_hot) are read at tt by
compare-tt alone. The model rows here are those of the model before its output stage, kick, LP and noise came
in. compare-tt was not run again after that, so model_kick, model_ugf_lp and model_ugf_min_lp have no schematic
figure, and their extracted figures are under Real-number model and Sampling kick.

===================  ====================  =============  =============  ======  =======
Row                  Limit                 Schematic, tt  Extracted, tt  Worst   at     
===================  ====================  =============  =============  ======  =======
ugf_ratio            <= 1.5                1.254          1.253          1.310   ss_cold
ugf_min              >= 3 MHz              4.160          4.093          3.443   ss_hot
phase_margin         >= 55 deg             66.77          64.67          62.30   ff_cold
dc_gain              >= 80 dB              96.84          96.85          82.87   ff_hot
swing_high           <= 150 mV             24.91          24.91          32.39   ss_hot
swing_low            <= 150 mV             8.953          8.953          12.19   ss_hot
offset_sigma         <= 3 mV               1.104          0.9            0.9     tt
supply_current       <= 350 uA             248.4          248.4          248.4   tt
buffer_typical       <= 2 us               0.599          0.607          0.607   tt
buffer               <= 2 us               0.599          0.607          0.685   ff_hot
startup              <= 10 us              2.921          3.044          3.297   ss_cold
model_ugf            <= 10 %               2.496          2.411          5.686   ss_cold
noise_1k             <= 60 nV/rtHz         103.8          103.7          121.1   ff_hot
thd                  <= -60 dB             -90.16         -90.18         -78.97  ss_cold
istage_current       <= 55 uA              51.10          51.10          53.06   ff_cold
pd_current           <= 1 uA               0.00823        0.0106         0.0134  ss_hot
model_ugf_min        >= 3 MHz              4.182          4.131          3.507   ss_hot
pair_ft_ratio        >= 3                  3.734          3.912          3.198   ff_cold
mirror_pole_ratio    >= 2.7                3.406          3.257          2.833   ff_cold
offset_step          >= -0.15, <= 0.15 mV  -0.144         -0.144         -0.401  ss_cold
offset_step_sigma    <= 1.5 mV             1.095          1.217          1.217   tt
dc_gain_low_supply   >= 80 dB              99.32          99.31          85.03   ff_hot
pd_leakage_out       <= 10 nA              0.00466        0.0034         0.49    ff_hot
pd_leakage_in        <= 1 nA               0.244          0.271          0.649   ff_hot
handover             <= 10 us              2.919          3.047          3.299   ss_cold
handover_nodes       <= 0.1 V              0.0814         0.0819         0.0941  ss_hot
handover_stage       <= 55 uA              50.96          50.96          52.91   ff_cold
handover_asleep      <= 1 uA               0.0121         0.0147         0.0226  ff_hot
phase_margin_shared  >= 55 deg             64.80          62.54          60.22   ff_cold
ugf_ratio_lp         <= 1.5                1.302          1.304          1.341   ff_hot
ugf_min_lp           >= 0.75 MHz           1.591          1.554          1.205   ss_hot
dc_gain_lp           >= 80 dB              98.25          98.22          89.85   ff_hot
phase_margin_lp      >= 55 deg             71.11          68.91          66.79   ff_cold
buffer_lp            <= 8 us               1.801          1.864          2.232   ff_hot
swing_high_lp        <= 150 mV             24.35          24.35          31.76   ss_hot
swing_low_lp         <= 150 mV             8.728          8.728          11.78   ss_hot
supply_current_lp    <= 70 uA              67.44          67.44          67.44   tt
offset_sigma_lp      <= 3 mV               0.862          0.708          0.708   tt
startup_lp           <= 10 us              5.076          5.346          6.680   ff_hot
mode_change          <= 10 us              2.521          2.605          3.225   ss_hot
===================  ====================  =============  =============  ======  =======

The extraction costs the follower 2.1 degrees of phase margin at tt (2.2 in LP) and the sleeping-buffer case
2.3 degrees, and the least UGF falls by 1.6 % (2.3 % in LP). The DC rows (supply, swing, the stage currents)
do not see the wiring and read the same. The two sigma rows differ by more than the wiring would explain. Over
30 samples a sigma has a standard error of about 13 %, and the per-finger netlist draws its mismatch for other
instances than the schematic does. noise_1k and offset_step are stretch rows, missed as before.

Input stage layout
------------------

The core is drawn by layout/rrbuf_input.tcl in Magic from the PDK's sg13_hv generators (`make layout` writes
build/gds/rrbuf_input.gds). Every matched device is split into unit cells of one or two fingers, placed in rows
with a dummy unit at each row end. From the bottom up:

- the NMOS 1:3 mirror, two rows of four units (a d b c, c b d a), so the diode unit d sits between output units
  and every device has its centroid at the array centre;
- the two N tails, two units each, in one row, with the TP clamp (XMCL, one more tail unit on VBN whose source
  is TP) at the row's end;
- the N pair as a cross-coupled quad (a b over b a) of one-finger 10.5/6.5 um units, with one finger of MSN
  (6.5/16 um, too long for the tail row) at the end of each pair row, all NMOS inside one substrate-tie ring
  with tap lines between the groups;
- the P pair, also a cross-coupled quad, each unit two 9.625/3.5 um fingers, with MSP at the end of its first
  row, in an n-well of its own tied to TP;
- the two P tails (two rows of four) below the PMOS 1:3 mirror, four rows of four units in the same a d b c
  pattern, in a second n-well tied to VDD, with tap lines every two rows.

Each source and drain column carries Via1 and Metal2. Metal3 tracks run along each row, one per net over the
fingers and one per gate net above the gate strips, and one vertical Metal4 trunk per net joins the tracks of
all rows. The twelve ports are labelled on their trunks.

=======================================  =============================================================
Figure                                   Value
=======================================  =============================================================
size                                     70.3 um x 179.8 um, 12,638 um2 (bounding box; 61.5 um wide
                                         before the TP clamp; first cut 78.3 um x 172.6 um, 13,511 um2)
wiring capacitance, whole cell           825 fF (Magic, `parasitics = "c"`)
wiring capacitance on the signal nets    DN1 9.9 fF, DN2 13.3 fF, DP1 15.6 fF, DP2 17.3 fF, INP 56.4 fF,
                                         INN 52.0 fF, TN 70 fF, TP 204 fF, MIRN 103 fF, MIRP 255 fF
DRC (PDK KLayout deck), LVS, extraction  clean, match, done (`signoff run signoff/rrbuf_input.toml`)
LU.b, own script                         every N+ area within 14.2 um of a substrate tie (limit 20 um)
wide-metal spacing, own script           0 violations
gm ratio, gm bench, extracted            1.217 (tt) to 1.271 (ss_hot)
=======================================  =============================================================

Each net's figure sums every wiring capacitor that touches it, so a capacitor between two of these nets counts
in both. The largest shares sit on the 1:3 mirror gates (MIRP and MIRN), whose tracks run the length of their
arrays, and on the supply nets. MIRP's wiring is small against its own gate capacitance (16 units of 10 um by
4 um). The inputs carry about twice the first cut's wiring (26.5 fF on INP and 24.8 fF on INN then).

.. image:: layout.png

The picture is made from the GDS by doc/layout.tcl (`make plots`).

layout/rules.py measures two of the PDK's rules on the GDS by itself, because the specification asks for them
in a script of our own: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the
wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR). It reads and flattens the GDS with KLayout's geometry
engine (the klayout module of PYTHON_EXE) and prints the largest tie distance and the count of spacing
violations. The distance comes from a bisection in which the ties are grown by a many-sided polygon inside a
circle until no N+ area is left over. The printed figure is rounded up and lies within a few nm above the exact
distance. As a command bench of signoff/rrbuf_input.toml it also checks that the GDS top cell carries a label
for every port of the extracted netlist it is signed off with. Differences from the PDK's own deck showed up
when its tests were cross-checked outside CI, on small test layouts only:

- The PDK deck's wide-line rules, run with KLayout 0.30.8's default shielding, pass two wide lines that face
  each other too closely (two 0.5 um lines 0.2 um apart, two 12 um lines 0.5 um apart) and a 0.2 um notch
  between two wide arms of one polygon. Our script flags these.
- The PDK deck's LU.b flags an N+ area only if all of it lies beyond 20 um of a tie. Our script flags any part
  beyond 20 um. A 30 um N+ strip whose far end is 32 um from a tie passes the deck and fails our script.

Neither difference matters for rrbuf_input, which has no wide-metal violation in either reading and no N+
beyond 14.2 um of a tie.

Input-stage transconductance
----------------------------

The gm bench sweeps the common mode of the drawn input stage from VSS to VDD in 10 mV steps, in one DC sweep.
The stage is loaded by the schematic summing stage, and OUT is held at mid-supply by the openloop bench's servo
in its DC form (INN = VCM + OUT - VDD/2). Two more copies of the input stage (benches/gm.inc) sit on the same
bias lines and common mode, with their drains held at the stage's own drain voltages and their differential
input 2 mV above and below the stage's own. gm is the difference of their drain currents over the 4 mV between
them. Each point of the sweep starts from the one before, so a corner takes about 6 s. The earlier form of the
bench solved an operating point from scratch at each of the 251 to 361 common modes and read gm at 1 kHz, which
took about 250 s a corner. Both were run at ss_hot on the same netlists outside CI, and they agree within 0.4 %
at every common mode (the DC reading is the higher, most at VSS), and within 0.3 % in the least, the most and
the ratio at all five corners. These figures come from `signoff run signoff/rrbuf_input.toml` in the same CI
run, on the extracted core.

=========  ==========  ==========  ========
Corner     least (uS)  most (uS)   ratio
=========  ==========  ==========  ========
tt         96.1        117.0       1.217
ss_cold    115.9       141.7       1.222
ss_hot     89.9        114.2       1.271
ff_cold    112.7       137.9       1.224
ff_hot     88.4        109.6       1.240
=========  ==========  ==========  ========

The most lies in a transition at every corner. The least lies in mid-range, where each pair runs at Iref, at
tt, ff_cold and ff_hot (96.1 uS at tt at VCM = 1.47 V), and at VSS at ss_cold and ss_hot, where the P pair runs
alone at 4 Iref from 2.5 V.

Real-number model
-----------------

model/rrbuf.sv models the buffer in real-number SystemVerilog for chip simulations. It has the top cell's pins,
with INP, INN, OUT, IBIAS, VDD and VSS as reals and PD and LP as logic inputs, plus OUT_EN, which is high while
the model drives OUT, and SAMPLE_F and SAMPLE_V, through which an ADC model connects its sampling capacitor. It
advances at a fixed step (STEP_NS, 1 ns by default).

In each step the input pairs give a current gm(VCM) (INP - INN - Vos), where each pair's gm and the offset Vos
come from a table over the input common mode. The current is limited to the summing stage's slew currents and
charges the Miller capacitance, which leaks towards mid-supply so that the open-loop gain at DC is the
transistors'. The Miller voltage, delayed, is the command for the output stage. OUT is a node of its own with
the load, OUT's own capacitance and any sampling capacitor on it. The output stage pulls OUT towards the command
at the conductance that puts the output pole at the measured frequency with the bench's load, and beyond four
quiescent currents the class-AB pair runs one device alone on its square law, so a large kick is pulled back
through the output pole by the class-AB devices. OUT is clamped to the swing limits. With PD high or unknown,
PD or LP unknown, IBIAS below 1 uA, or less than 2.0 V of supply, the model stops driving, OUT_EN falls, OUT relaxes into the load
(10 kOhm to mid-supply) and the supply current it reports is zero.

The model bench (benches/model.tcl, a command bench of signoff/rrbuf.toml) makes the parameters at each corner
and mode from block runs on the same netlists. Only the DC gain comes from the openloop run that the model is
compared with:

=========================  ==================================================================================
Parameter                  Block run
=========================  ==================================================================================
gm_n, gm_p over VCM        gm bench deck on the extracted input stage, loaded by the summing stage, its DC
                           sweep in 50 mV steps from VSS to VDD
Cm, output pole, delay     model/miller.sp: OUT against a differential AC current across the input-stage
                           drains, inputs at mid-supply. Cm from the magnitude at 100 kHz, the pole from the
                           magnitude at the middle of the UGF range, the delay from the phase left over there
OUT's own capacitance      taken as Cm; model/miller.sp also measures it with 1 A into OUT alone (own_pf)
slew currents over VCM     model/slew.sp: the input stage's differential current into the summing stage with
                           INP and INN 0.8 V apart each way, OUT held at mid-supply
class-AB quiescent         drain currents of the output devices in the Miller deck's operating point
swing limits               the swing bench's deck
offset over VCM            model/offset.sp: IN - OUT of the follower from 0.15 V to VDD - 0.15 V, held beyond
DC gain                    the openloop sweep's gain at 1 Hz at mid-supply
input noise                the noise deck: the density at 200 kHz as the white floor, the rest of the 1 kHz
                           density as flicker
supply current             the operating point of the Miller deck
=========================  ==================================================================================

A single second pole cannot match both the magnitude and the phase of the measured transimpedance. Near the
middle of the UGF range the magnitude lies only about 1 % below 1/(2 pi f Cm), while the phase lags well beyond
-90 degrees. The pole is therefore fitted to the magnitude, which sets the UGF, and a delay of 3.9 ns to 5.8 ns
supplies the rest of the phase. Where the magnitude has not fallen below Cm's line at all, as with the doubled
Miller capacitors of the fault miller_size, the model takes no second pole (pole_hz 1e12) and puts the whole
phase into the delay.

The bench then runs the model in Icarus. model/ugf_tb.sv holds OUT at mid-supply at every common mode of the
openloop sweep, with INN = VCM + OUT - VDD/2 as on the transistors, puts 23 tones of 50 uV on INN (1 MHz to
12 MHz, or 0.25 MHz to 3 MHz in LP) and reads the UGF from the model's own tone response. model/thd_tb.sv drives
the model as a follower with a 1 kHz sine from 0.2 V to VDD - 0.2 V at a 5 ns step, and the bench takes
harmonics 2 to 10 of four whole cycles after 0.5 ms. model/kick_tb.sv repeats the kick bench's sequence (see
Sampling kick). Last, the bench runs the openloop sweep and the kick bench on the transistors and prints the
largest UGF error over the sweep and the kicks' settling times.

The model bench on the whole extraction at commit 1cf0760 (outside CI, all five corners in both modes) gave:

=========  ======  =====  =====  =========  =========  ======  ======  =======  ======  =====
Corner     Cm      pole   delay  model UGF  openloop   error   at VCM  THD      gain    Iq
           (pF)    (MHz)  (ns)   least      least      (%)     (V)     (dB)     (dB)    (uA)
                                 (MHz)      (MHz)
=========  ======  =====  =====  =========  =========  ======  ======  =======  ======  =====
tt         3.660   28.1   4.76   4.131      4.093      2.42    2.10    -90.2    96.9    73.7
ss_cold    4.002   28.4   4.32   4.549      4.305      5.68    0.00    -79.0    101.8   71.8
ss_hot     4.038   26.8   5.80   3.507      3.443      2.11    1.50    -87.5    97.3    74.2
ff_cold    3.282   30.2   3.88   5.374      5.321      3.18    0.20    -89.6    97.9    78.7
ff_hot     3.338   23.1   5.18   4.139      4.101      2.34    2.75    -92.8    82.9    77.8
=========  ======  =====  =====  =========  =========  ======  ======  =======  ======  =====

In LP the same bench gave a least model UGF of 1.215 MHz at ss_hot and UGF errors of 3.40 % to 4.54 %, but
9.60 % at ss_cold near VSS. The LP rows model_ugf_lp and model_ugf_min_lp run at those two corners. Cm follows
the PDK's MIM factor (1.1 at wcs, 0.9 at bcs). The model's THD comes from its tables over the common mode
(offset, gm and slew current). The model has no other nonlinearity inside the follower's range, so its THD
follows the offset's change across the handover, and the figure at ss_cold stands 8 dB to 14 dB above the other
corners because that change is largest there (see Offset across the handover). No bench measures the
transistors' own distortion.

.. image:: model.png

The planted fault miller_size draws both Miller capacitors at twice their area. In the run's faults check it
takes the transistors' least UGF to 1.816 MHz at ss_hot (2.809 MHz at most over the corners). Its second
entry, miller_size_model, takes the model's own least UGF below its 3 MHz row, because the model takes Cm from
its own AC bench.

Sampling kick
~~~~~~~~~~~~~

benches/kick.sp closes a 10 pF capacitor, held at one rail by a precharge switch, onto OUT through a 50 Ohm
switch while the follower sits at the other end of its range (from VDD onto OUT at 0.3 V, from VSS onto OUT at
VDD - 0.3 V), and then once from each rail onto OUT at mid-supply. The capacitor stays on, so OUT then settles
into 20 pF || 10 kOhm. The settling time runs from the switch's edge until OUT stays within 1 mV of its level
before the kick. From the model bench at 1cf0760:

=========  ===========  ===========  ======  ===========  ===========  ======
Corner     near rails   near rails   error   mid-supply   mid-supply   error
           transistors  model        (%)     transistors  model        (%)
           (ns)         (ns)                 (ns)         (ns)
           slower kick  slower kick  larger  slower kick  slower kick  larger
=========  ===========  ===========  ======  ===========  ===========  ======
tt         200          155          22.3    107          130          29.1
ss_cold    185          118          36.7    129          141          18.7
ss_hot     189          157          24.0    128          157          32.6
ff_cold    179          141          31.4    125          138          13.2
ff_hot     220          189          42.4    149          187          44.3
=========  ===========  ===========  ======  ===========  ===========  ======

The transistors take a kick back within about 10 ns and then ring out in the follower's loop, and the model
does the same, but near the rails it settles 22 % to 42 % early, so model_kick (20 %) is not met and stands in
signoff/pending. There the kick pulls the folding nodes through the Miller capacitors out of their operating
point (DP2 to -0.07 V at VDD - 0.3 V), which no block bench of the model sees. Five output stages were tried
(doc/failures.rst). Near the rails the transistors took 1.2 to 1.7 times the model's settling time, and at
mid-supply 0.7 to 0.9 times, so a chip simulation should allow for that spread. The bench runs the kick at full power alone. In LP, where the sweep at
1cf0760 still ran it, the model's kick is not held to the transistors at all: at tt it settled in 0.52 us near
the rails against 0.53 us, but in 0.53 us at mid-supply against 0.32 us.

Using rrbuf in a chip
---------------------

A chip team places rrbuf as a hard macro, draws it into its xschem schematics and simulates its ADC around
the model. Every view comes from this repository:

=====================  ==========================================  =====================================
View                   File                                        Made by
=====================  ==========================================  =====================================
layout                 build/gds/rrbuf.gds and the block GDS       `make layout`
abstract               build/lef/rrbuf.lef                         `make layout`
netlist                spice/rrbuf.spice and the four block files  hand-written
extracted netlist      build/extracted/rrbuf.spice                 `signoff extract signoff/rrbuf_macro.toml rrbuf`
symbol                 xschem/rrbuf.sym                            hand-drawn; `make symbol` checks it
model                  model/rrbuf.sv                              hand-written; `make model` checks it
model parameters       build/model/rrbuf_CORNER.par and            `make model-parameters`
                       rrbuf_CORNER_lp.par
=====================  ==========================================  =====================================

The macro's size, its pins on TopMetal1 at the left edge and its obstructions are given under Layout. The
symbol's pins are in the order of the .subckt line, so its netlist line names the subcircuit rrbuf of
spice/rrbuf.spice, which the chip's deck must include with the four block files. README.md shows how to put
the symbol on xschem's search path.

`make model-parameters` runs the model bench at each corner in both modes and copies the files to build/model,
one per corner and mode (rrbuf_tt.par, rrbuf_tt_lp.par, and so on). A run of it in a fresh clone took
34 min 30 s, one model bench after another.
The model compiles with `iverilog -g2012` (timescale 1 ns / 1 ps) and lints clean with Verilator 5.

.. code-block:: systemverilog

   rrbuf #(.PARAMETERS("build/model/rrbuf_tt.par"), .PARAMETERS_LP("build/model/rrbuf_tt_lp.par")) buffer (
       .INP(adc_in), .INN(adc_drive), .OUT(adc_drive), .OUT_EN(buffer_drives), .PD(buffer_off), .LP(low_power),
       .IBIAS(5e-6), .VDD(vdd), .VSS(0.0), .SAMPLE_F(adc_sample_f), .SAMPLE_V(adc_sample_v)
   );

=============  =========  ==================================================================================
Parameter      Default    Meaning
=============  =========  ==================================================================================
PARAMETERS     rrbuf.par  the full-power parameter file of one corner
PARAMETERS_LP  (none)     the LP file of the same corner; without it, asserting LP stops the simulation
STEP_NS        1.0        time step in ns; the output stage runs in substeps of at most 1 ns
LOAD_OHM       10e3       load resistance to mid-supply, used while the model is off
LOAD_F         10e-12     load capacitance on OUT, beside OUT's own and the sampling capacitor
VOS_N, VOS_P   0          each pair's own offset in V; the buffer's offset adds their gm-weighted mean
NOISE          0          1 adds the input noise of the parameter file
SEED           1          seed of the noise; two runs with one seed give the same output
=============  =========  ==================================================================================

The ADC model connects its sampling capacitor through SAMPLE_F and SAMPLE_V. When SAMPLE_F rises, the model
shares the charge of the added capacitance, precharged to SAMPLE_V, with the load and OUT's own capacitance in
that step, and OUT then settles with the capacitor on it. Setting SAMPLE_F back to 0 opens the switch, and OUT
keeps its voltage. For example, an ADC that resets its 10 pF to VSS and samples for 200 ns sets SAMPLE_V = 0.0
and SAMPLE_F = 10e-12 at the start of each sample and SAMPLE_F = 0.0 at its end. The model's kick settling
against the transistors is given under Sampling kick.

OUT is a real, which has one driver, so two buffers cannot share a node in the model as they do on the chip
(see Shared node). OUT_EN is high while a buffer drives, and low in power-down, with PD unknown, with no bias
and below 2.0 V of supply, where OUT only relaxes into the load. On a shared node the chip's model picks the
enabled buffer's OUT, for example `assign adc_drive = buffer_a_drives ? out_a : out_b;`. The model does not
check that at most one buffer is enabled.

LP switches the model's tables at once, while the transistors take 2.5 us to 3.2 us to change mode (mode_change
row). The tables were taken at the corner's supply, and a common mode is looked up by its distance from the
nearer rail, because the current switches are placed from the rails. gm and the output stage's conductance
scale with the square root of IBIAS/5 uA, and the slew currents and quiescent currents with IBIAS/5 uA. The
model reports its supply current in supply_current, which a testbench can read through the hierarchy.

With NOISE set, the model adds an input noise voltage in each step: the white floor of the noise deck over the
step's Nyquist band, and a flicker part made from six one-pole sources a decade apart from 1 Hz, scaled to the
noise deck's density at 1 kHz. The flicker part follows 1/f within 1 dB from 1 Hz to 100 kHz. At tt the
full-power file holds 37.5 nV/rtHz white and 96.7 nV/rtHz of flicker at 1 kHz.

The same value in VOS_N and VOS_P gives the buffer that offset at every common mode. For a mismatch run, a draw
from the 1.05 mV sigma of the 300-sample run (see Offset with 300 samples) is a fair start. The model cannot
tell how that spread divides between the pairs and the summing stage. The model leaves out the input
capacitance, the bias start-up time (the transistors wake in 2.6 us to 3.3 us, while the model starts slewing
at once) and the device ratings at 3.6 V.

The model's own testbench (model/rrbuf_tb.sv, `make model`) checks supply-up, slew on both edges, settling,
clamping at both rails, the offset's sign and its pair share, a sampling kick (the shared charge, the class-AB
drive in the kick's step and the settling), LP (its supply current, offset and 60 dB of gain), the white
noise's RMS value and that one seed repeats and another does not, power-down and wake-up with OUT_EN, a missing
bias and a supply dip, and fails on any unknown or non-finite output.

Noise
-----

The noise row (60 nV/rtHz at 1 kHz, stretch) is missed at every corner: 103.7 nV/rtHz at tt and 121.1 at
ff_hot, against 161 and 183 for the first cut. The noise bench runs ngspice's .noise on the follower at
mid-supply and reads each device's share at 1 kHz from ngspice's per-device summary. benches/netlist.tcl sorts
the devices into groups by their connections in the simulated netlist (the pairs by their gates on INP and INN,
the top sources and the bottom mirror by their drains on the input-stage drains, the degeneration resistors by
their ends on those devices' sources), and the bench prints each group as the root of its summed squares,
referred to the input:

=========  ======  ======  =======  ======  ============  ====
Corner     total   pairs   top      bottom  degeneration  rest
                           sources  mirror  resistors
=========  ======  ======  =======  ======  ============  ====
tt         103.7   55.2    23.2     78.6    30.5          8.7
ss_cold    72.1    50.2    13.3     46.0    18.5          5.9
ss_hot     100.2   66.0    19.8     67.0    26.1          10.6
ff_cold    84.2    45.5    18.9     63.4    24.8          5.2
ff_hot     121.1   59.5    28.8     94.5    35.7          9.4
=========  ======  ======  =======  ======  ============  ====

Against the CI run at 822c0dc, before the modes, the top sources' group rose from 17.0 to 23.2 nV/rtHz at tt
with their shorter 320/4 um devices, and the rest from 0.8 to 8.7 nV/rtHz with the devices this step added
(the LP switches and segments, the replica legs, the class-AB cascode and its gate leg); which of them gives
the rest was not traced. The floor below was worked out on the netlists of that run.

The floor of this stage at Iref = 10 uA, from the project's own numbers:

- The pairs stop at their fT limit. Each pair device's fT = gm/(2 pi Cgg) must stay three times the largest
  UGF of its corner (project row pair_ft_ratio, 3.14 at ff_cold, see below), and a longer L at the same W/L
  would lower it. At that limit the pairs alone give 55.2 nV/rtHz at tt, 59.5 at ff_hot and 66.0 at ss_hot,
  so at ss_hot the pairs alone already exceed the row.
- The summing stage's thermal noise is set by its degeneration, and the degeneration by the drops that bind:
  0.28 V on the top sources (5.5 kOhm at 50 uA), which the output-branch cascodes under the output PMOS's gate
  drive leave, and 0.18 V on the bottom mirror (3.6 kOhm), which the P pair's drain leaves at VCM = 0 (quiet
  attempt 2 broke with 4.6 kOhm, see doc/failures.rst). The noise current of a source that carries I over a
  resistor drop V approaches 4kT I/V as its degeneration grows, so it falls only with more drop. To read this
  share, the noise deck of the CI run at tt and ff_hot was run once more outside CI with its device summary at
  100 kHz, where the spectrum is flat (38.2 nV/rtHz at tt), and grouped by benches/netlist.tcl as the bench
  does. The top sources, the bottom mirror and the degeneration resistors give 8.8, 14.0 and 29.4 nV/rtHz
  there at tt, 33.7 nV/rtHz together, and 40.6 nV/rtHz together at ff_hot. The pairs give 17.9 and 20.2.
- Together, the pairs at 1 kHz and the summing stage's thermal noise: 64.7 nV/rtHz at tt and 72.1 at ff_hot.
  That is the floor of this stage with the summing devices' flicker noise taken away entirely. The review of
  the plan (design review finding B3) estimated 64 and 72.

At tt the 103.5 nV/rtHz of that run left 80.8 nV/rtHz in quadrature above that floor. That is the summing stage's
flicker noise, most of it in the bottom mirror, whose group gives 80.0 nV/rtHz at 1 kHz against 14.0 at 100 kHz.
Its flicker falls only with gate area, and its pole must stay at 2.7 times the largest UGF (design review
finding B2, project row mirror_pole_ratio): at the same W/L the pole goes as 1/L^2 while the mirror's
input-referred flicker goes as 1/L, so the mirror was shortened from 160/4 um (the first cut and quiet attempts
1 and 2) to 110/3.2 um to hold the pole, and its noise rose. The redesign's aim, near 70 nV/rtHz at tt and under
80 at every corner, is therefore not reached, and the 60 nV/rtHz row is out of reach at this Iref by the pairs
alone at ss_hot. The three attempts are in doc/failures.rst ("Quiet redesign"); this is the best figure, and no
row was eased.

.. image:: noise.png

The spectrum is the noise bench at tt, follower at mid-supply, referred to the input.

Pair fT and the bottom mirror's pole
------------------------------------

The model bench prints both from block decks at each corner. fT = gm/(2 pi Cgg) comes from the operating point
of the Miller deck (mid common mode): the bench finds every pair finger in the extracted netlist by its gate on
INP or INN and probes gm and cgg of the kit's own device inside that finger's cell, because the @m[...] probes
reach only the schematic. The least fT of each type is printed. The mirror's pole is the -3 dB frequency of its
current transfer: an AC current into DP1, then into DP2, read as the ratio of OUT's two transimpedances. Both
ratios are taken to the largest UGF of the same corner's openloop sweep.

=========  ========  ========  =========  ===========  ============
Corner     fT, N     fT, P     least fT   mirror pole  mirror pole
           (MHz)     (MHz)     / UGF      (MHz)        / UGF
=========  ========  ========  =========  ===========  ============
tt         20.2      20.1      3.87       17.1         3.30
ss_cold    29.9      28.0      4.90       16.4         2.87
ss_hot     24.9      23.0      5.03       15.0         3.28
ff_cold    21.6      23.2      3.17       19.4         2.85
ff_hot     18.7      17.9      3.38       17.8         3.35
=========  ========  ========  =========  ===========  ============

The fT rule binds at ff_cold, where the UGF is highest (6.80 MHz) and the N pair slowest against it. The
quasi-static loop gain leaves out the pairs' channel delay, so `make nqs` runs the loopgain bench at ff_cold with
rfmode=1 on every pair device of the extracted netlist (12 devices, one per finger), which selects the kit's NQS
card and adds gate and bulk resistance. Run outside CI at commit db7cb9e, on the netlists of the CI run at
822c0dc before the modes, it gave a phase margin of 68.35 degrees and a gain margin of 15.66 dB, against 68.23
degrees and 14.86 dB in the quasi-static run of that CI run, with the follower's UGF from 5.35 to 6.50 MHz. The
channel delay cost no phase margin there; why the NQS run came out 0.1 degree higher was not traced. On the
whole extraction (commit a73142d, outside CI) the NQS run gave no figure: at its first common mode gmin and
source stepping failed, ngspice fell back to a transient operating point, and the bench stopped at its
30-minute limit. The quasi-static loop gain of the same netlist gives 62.3 degrees at ff_cold.

Offset with 300 samples
-----------------------

`make mismatch` runs the offset bench with 300 fixed-seed samples at tt, in both modes. Run outside CI on the
whole extraction at commit ecb3263, it gave a sigma of 1.01 mV (from -2.27 mV to +3.04 mV) at full power and
0.81 mV in LP, and a sigma of 1.04 mV for the offset step across the handover, against 0.90 mV, 0.71 mV and
1.22 mV for the 30 samples of the sign-off rows. Before the blocks were drawn (commit db7cb9e, extracted input
stage) the 300 samples gave 1.05 mV, and the first cut 1.94 mV on its schematic. The heavier degeneration
lowers the summing devices' gm, which the architecture plan (its offset budget) and design review finding 7
give as the larger share of the offset; the offset bench does not split the spread by device.

Offset across the handover
--------------------------

The follower's offset is not the same with either pair alone, and its change across the handover between the
pairs is what distorts a rail-to-rail sine. The offset bench solves the follower's operating point at
mid-supply, then at 0.3 V (the P pair alone), then at VDD - 0.3 V (the N pair alone), in one DC sweep in which
every point starts from the one before. It prints the error OUT - IN at each level and the step, the first minus
the second. The step is the model's VOS_N - VOS_P. The bench used to read each level over its last 2 us in a 40 us
transient. On the whole extraction at commit de9fb75 (tt, ss_cold and ff_hot, tt and ff_hot in LP, and the 30 samples
at tt in both modes, outside CI) the DC values agree with it within 0.5 uV at mid-supply and at 0.3 V, and
within 7 uV at VDD - 0.3 V, where the transient was still settling at its end.

=========  ===========  ================  =================  ==========
Corner     mid-supply   P pair alone      N pair alone       step
           (mV)         (mV)              (mV)               (mV)
=========  ===========  ================  =================  ==========
tt         -0.034       -0.157            -0.008             -0.148
ss_cold    -0.022       -0.385            -0.008             -0.377
ss_hot     -0.024       -0.151            -0.010             -0.140
ff_cold    -0.039       -0.191            -0.010             -0.181
ff_hot     -0.086       -0.091            -0.041             -0.049
=========  ===========  ================  =================  ==========

The P pair's error comes from the bottom mirror. On the netlists of the CI run at 822c0dc, with the P pair alone
at 4 Iref the mirror carries about 70 uA, and at ss_cold its drain-source voltage (0.150 V) falls below its
saturation voltage (0.193 V), so its output conductance rises from 3 uS to 115 uS. The NMOS cascodes above it
have different drains (FB, the mirror's gate, stands 0.33 V above VGN), which puts 1.6 mV between DP1 and DP2. On
the triode mirror that is 43 nA between its two sides, and over the P pair's 116 uS it is 0.37 mV at the input.
At tt the mirror is just at the edge of saturation, which leaves 0.15 mV. These device figures come from DC
follower sweeps with the PDK's operating-point values, outside CI. The three attempts to give the mirror more
drain voltage at cold are in doc/failures.rst ("Offset step across the handover"). None is kept, because each
broke a row or brought the buffer near an inverted low-frequency gain and an oscillating wake-up (design review
findings 23 and 24), so the stretch row offset_step (0.15 mV, which keeps the model's THD near -88 dB) stays
missed at ss_cold and ff_cold. The inverted gain is now fixed by the class-AB cascode, so the third attempt could
be tried again; it was not in this step.

In a chip the step is set by mismatch. Over the 30 samples of the offset row at tt its sigma is 1.02 mV, held
by the row offset_step_sigma (1.5 mV), against 0.15 mV of systematic step. The model's THD testbench on the tt
parameter file of the CI run at 822c0dc, with VOS_N - VOS_P set to the step and a sigma of 1.17 mV then, gives
(Icarus, outside CI, not run again on this step's parameters):

=========================================  =========
VOS_N - VOS_P                              THD (dB)
=========================================  =========
0 (the systematic step only, -0.141 mV)    -90.5
+1 sigma (+1.17 mV)                        -83.5
-1 sigma (-1.17 mV)                        -80.8
+3 sigma (+3.51 mV)                        -73.5
-3 sigma (-3.51 mV)                        -72.5
=========================================  =========

So a chip's THD is set by its pairs' mismatch, not by the systematic step: a typical part reads about -82 dB
and a three-sigma part about -73 dB, inside the specification's -60 dB stretch row. The two signs differ
because the systematic step adds to one and subtracts from the other.

Range crossings
---------------

`make crossings` runs the openloop, loopgain, step, istage, startup and swing benches once, outside CI, at four of
the corners that the ranges allow beyond the five sign-off corners: ff at 2.5 V and 85 C, ss at 3.6 V and -40 C, ss
at 2.5 V and 85 C with bcs passives, and ff at 3.6 V and -40 C with wcs passives. ss at 3.6 V and 85 C and ff at
2.5 V and -40 C are not in the run. It simulates the extracted core as the sign-off run does. Run outside CI on the
whole extraction at commit ecb3263, every figure met its limit:

==================  ========  =======  ======  ======  =======  =======  ======  ========
Crossing            UGF min   ratio    a0      PM      settle   wake     istage  swing
                    (MHz)              (dB)    (deg)   (us)     (us)     (uA)    (mV)
==================  ========  =======  ======  ======  =======  =======  ======  ========
ff, 2.5 V, 85 C     4.33      1.18     85.0    61.3    0.56     2.87     50.3    24.1
ss, 3.6 V, -40 C    4.18      1.25     97.8    66.8    0.69     3.24     52.4    29.4
ss, bcs, 85 C       4.19      1.30     98.9    60.9    0.54     3.10     49.9    32.1
ff, wcs, -40 C      4.39      1.27     95.5    66.3    0.77     3.02     53.1    18.7
==================  ========  =======  ======  ======  =======  =======  ======  ========

The UGF columns are the openloop reading. The follower loop's own reading (loopgain bench) is lowest at ss with bcs
passives and 85 C: 3.07 MHz at least and a ratio of 1.71 (finding 29). At ss, 3.6 V and 85 C the follower loop
reads lower than at ss_hot (loopgain bench on the whole extraction, `signoff sim` outside CI at 85493a6). The step
at ff with wcs passives and -40 C settles in 0.77 us, the longest of all runs. The first cut's crossing runs gave
81.8 dB of DC gain at ff, 2.5 V and 85 C; the whole extraction gives 85.0 dB there, and the project row
dc_gain_low_supply holds the gain at 2.5 V at every sign-off corner.

Sizing
------

The N/P width ratio comes from this kit's mobilities at the pairs' own bias. At 5 uA per device and gm/ID
near 10 per volt, an sg13_hv PMOS needs about 3.4 times the W/L of an NMOS, so the N pair has W/L 3.23 and the P
pair W/L 11, as in the first cut (13/4 um and 22/2 um). The quiet redesign keeps those W/L and takes each pair
to the longest L at which its fT stays three times the largest UGF: 21/6.5 um for the N pair and 38.5/3.5 um
for the P pair. A longer L at the same W/L keeps gm, the headroom and the constant-gm law, and lowers the
pairs' flicker noise and their offset.

The switch thresholds come from replicas. VSWN is a replica of MSN at its full-current density stacked on a
triode leg that stands in for the tail's saturation voltage, and VSWP is the PMOS copy referred to VDD, so both
follow threshold and supply. Switch beta is a quarter of one pair device's (MSN 13/16 um, MSP 22/8 um, with
replicas 6.5/16 um and 11/8 um at the same density). It must stay between a quarter and a half: on the first
cut an eighth (replicas scaled alike) took the UGF ratio to 1.39 at ss_hot and 1.37 at ss_cold in a run outside
CI, against 1.29 and 1.27 at a quarter. At a half, the redesigned stage's openloop deck found no operating point
at ff_cold (doc/failures.rst, "Lost operating points after the redesign").

The 1:3 mirrors keep a gain of three, with three output units and one diode unit of equal size (L = 4 um) and
the diode unit between the outputs. Longer units than the 1 um minimum were needed because channel-length
modulation raised the gain to about 3.2, which pushed the input-stage current over 5.5 Iref.

The summing stage is sized for noise under its headroom:

- top sources 320/4 um over 5.5 kOhm (rppd 8 um by 168 um), 50 uA each, their gate line VBS set by a 1/5
  replica (64/4 um over 5 times the resistance) at 10 uA; the quiet redesign's 480/6 um were shortened at the
  same W/L for the LP wake-up (design review C4);
- PMOS cascodes 320/2 um and NMOS cascodes 200/2 um, wide for a low saturation voltage;
- bottom mirror 110/3.2 um over 3.6 kOhm (rppd 8 um by 112 um), 30 uA to 70 uA over the common mode, sized to
  its pole (see Noise);
- the rppd resistors 8 um wide, which at the same number of squares quarters their flicker noise power
  against the first cut's 4 um;
- the cascode bias legs VCN and VCP copy the cascodes at their density on 10 times rppd copies of the bottom
  and top degeneration.

The output pair runs at a larger gate drive than in the first cut, to leave the top stack the drop of its
degeneration: MOP 40/0.5 um and MON 36/0.6 um. The class-AB bias stacks run at 10 uA each through 1/8 replicas
of the output devices, so by that ratio the output pair idles near 80 uA. The operating point of the supply
bench gives 73 uA in each output device at tt with OUT at mid-supply (see Supply current by block), against
the plan's 40 uA budget. MON is wide enough to keep VGN below the bottom mirror's gate
FB at the lowest mirror current, or the floating current source's NMOS takes the whole branch (design review
finding 20).

The class-AB NMOS (XMABN, 18/1 um) has a cascode of the same size (XMABN_C) between its drain and VGP. Alone it
would see VGP - VGN, 2.2 V at 3.6 V, where its avalanche current to the substrate falls as the gate nodes rise
and acts as a negative conductance on them; that inverted the open-loop gain at low frequency at the fast
corners (doc/failures.rst, "Inverted low-frequency gain"). The cascode's gate VABC sits on three stacked NMOS
diodes of the same size fed by one PMOS unit, so at 3.6 V the class-AB NMOS keeps about 1 V. At 2.5 V the unit
runs out of headroom, VABC sits near VDD and the cascode is a closed switch: at ss_cold the class-AB NMOS keeps
0.47 V to 0.51 V from drain to source against 0.09 V to 0.17 V of saturation voltage (operating points of the
follower at 0.15 V, 1.25 V and 2.35 V, outside CI).

Gate capacitors of 0.49 pF (cap_cmim, 18 um square) go from VGP to VDD and from VGN to VSS. Each Miller
capacitor closes a loop round its output device through a cascode, and in LP the cascode's own pole falls below
that loop's crossing while the output device still carries the load's current. Without the capacitors the
follower rang at 38 MHz to 57 MHz in LP (doc/failures.rst, "Low-power ring of the cascoded Miller loops"). They
cost 4.6 degrees of full-power phase margin at ff_cold and most of the follower loop's own UGF at the ends of its
range (see Two UGF readings). A smaller value was not tried.

Power-down
----------

PD pulls VBN, VSWN and VCN to VSS and VBP, VSWP and VCP to VDD, shunts IBIAS to VSS, pulls VGP to VDD and VGN to
VSS, and leaves OUT to the load. rrbuf_sum takes PD and PDB from the bias block: PD pulls the class-AB line VABN
to VSS, PDB pulls VABP, the top sources' gate line VBS and the cascode gate VABC to VDD, and the folding nodes
DN1 and DN2 are held at VDD and DP1 and DP2 at VSS. Without that the class-AB pair would conduct between the
pulled-apart gate nodes, and the folding nodes would float (design review C3 and finding 22). The pull-offs of
VBN, VSWN, VBP, VSWP, VCP and VBS are 30 um long, so these lines reach the rails in about 1 us rather than 10 ns,
and the folding-node holds release late on a wake-up (see Shared node). The first cut sensed the fall of VBN
inside rrbuf_sum instead, which a quarter-bias mode would trip (design review finding B4), and whose release
order started a lasting oscillation in one noise attempt (doc/failures.rst, "Ring after the PD release, found").
The power-down current is 13 nA at worst (ss_hot), IBIAS sits at 8 mV or less, and the startup bench wakes the
buffer from PD in 2.7 us to 3.2 us at full power and 4.5 us to 5.5 us in LP at the five corners. The planted
fault pd_ignored ties the bias block's PD to VSS, and the buffer then draws 205 uA to 221 uA in power-down.

The planted fault pd_pulloff leaves out the pull-off on VGP (XMOFFP) and is not caught, so it stands in
signoff/pending. At the PD edge the folding-node hold takes DN2 to VDD while the slow pull-off leaves VCP low,
so the top cascode MC4 carries VGP to VDD within 50 ns without XMOFFP, and leakage keeps it there (VDD to
VDD + 0.12 V through the holds, leakage bench at tt with VGP saved, outside CI). OUT then leaks 1.04 nA at
ff_hot against 0.76 nA with the pull-off (the CI run's faults check). XMOFFP stays in the design,
because it holds VGP should a later change remove that path.

The rest of this section traces the wake-up on the netlists of the CI run at 822c0dc, before the modes, with
the 480/6 um top sources.

The wake-up time is set by the PD release, never by the supply ramp (OUT follows within 0.16 us of VDD reaching
99 % at tt, ss_hot and ff_cold), and at tt and ss_hot by the release with the input at VDD - 0.2 V. The line
that settles last is VBS, the gate line of the two 480/6 um top sources. PD holds it at VDD. After the release
the 10 uA replica leg pulls it down at about 1 V/us into about 11 pF of gate, and then it settles with a time
constant of 0.6 us, from 50 kOhm to 57 kOhm of replica and rppd against that gate. The first cut's line
(240/2 um sources) settled ten times faster. While VBS still moves, OUT lags the input by about 18 ns times its
slope at ss_hot (15 ns at tt), so OUT comes within 1 mV at 3.18 us and 2.88 us, while VBS itself reaches 1 mV of
its final level only at 5.4 us and 4.8 us. Its level matters little: gates held 30 mV off VBS move the settled
OUT by 0.05 mV at most. With the top sources' gates driven from an ideal copy of VBS, the figure falls to
2.11 us (ss_hot) and 1.96 us (tt), and with the cascode gates driven from an ideal copy of VCP as well, to
1.80 us and 1.71 us. These runs were made outside CI on the netlists of the CI run, with copies of the startup
deck. Which node turns the moving top-source current into OUT's error was not traced. The top sources are now
320/4 um over a 64/4 um replica, 0.44 times the gate load, for the LP wake-up (design review C4); with them the
full-power wake-up reads 3.18 us at ss_hot, as before, and the LP wake-up 5.49 us.

Shared node
-----------

Two buffers can drive one sampling capacitor, one awake and one in power-down. The handover bench hands the
node over both ways between inputs of 0.2 V and VDD - 0.2 V, and its row handover_nodes keeps DN1, DN2, DP1,
DP2, TN and TP of both buffers within 0.1 V outside the rails. Three things hold them:

- The folding-node holds (XMPD_N1, XMPD_N2 to VDD, XMPD_P1, XMPD_P2 to VSS) are released late on a wake-up.
  Their gate line PDD falls through a starved inverter on VBN into 0.22 pF, so they let go only about 0.5 us
  after VBN is up. Released at the PD edge, the waking buffer's DN2 went to VDD + 0.45 V at ff_cold while the
  load pulled the node toward mid-supply and no bias line was up yet.
- A follower on VBN (XMCL, 20/4 um) holds TP near VSS in the waking buffer. VBP settles about 1 us after VBN,
  and until then TP has no pull while the shared node drags it down through the P pair's gates. Without it TP
  fell to -0.79 V at ff_cold as the waking buffer pulled the node from VDD - 0.2 V to 0.2 V.
- The pull-offs of VBN, VSWN, VBP, VSWP, VCP and VBS are 30 um long, so these lines take about 1 us to reach
  the rails. Pulled within 10 ns, their gate capacitance kicked the sleeping buffer's TN to -0.28 V, TP to
  VDD + 0.19 V and DN1 to VDD + 0.14 V.

With these, the handover bench reads:

=========  ==================  ============  =================  ===============
Corner     shared node within  nodes beyond  awake stage (uA)   asleep supply
           1 mV (us)           a rail (V)                       (uA)
=========  ==================  ============  =================  ===============
tt         2.93                0.081         51.1               0.014
ss_cold    3.18                0.069         50.2               0.010
ss_hot     3.18                0.093         49.9               0.017
ff_cold    2.77                0.059         53.0               0.012
ff_hot     2.74                0.080         52.0               0.025
=========  ==================  ============  =================  ===============

The rows are handover (10 us), handover_nodes (0.1 V), handover_stage (5.5 Iref, 55 uA) and handover_asleep
(1 uA). The largest excursion is the sleeping buffer's DN2 against its 2/0.5 um hold while the awake buffer
slews the node up, 7 mV inside the limit at ss_hot; a wider hold was not tried. The late release adds about
0.14 us to the LP wake-up (5.49 us at ss_hot, against 5.36 us before it, signoff sim outside CI).

The sleeping buffer adds its OUT capacitance to the shared node. The loopgain_shared bench repeats the follower's
loop-gain sweep at ff_cold, where the phase margin is least, with a second buffer in power-down on OUT (its INN
on OUT, its INP at mid-supply): 61.4 degrees against 63.6 without it (row phase_margin_shared, 55 degrees).

Voltage ratings
---------------

The SG13G2 process specification rates sg13_hv devices for 3.3 V, so at 3.6 V these devices see more than their
rating (the benches print vgs_max_v and vds_max_v, 3.6 V at the ff corners in the step and swing benches):

- the PD inverter, with VDD across one device's gate and the other's drain;
- the output pair at the swing limits, with VDD less about 10 mV to 30 mV drain to source;
- the class-AB PMOS (XMABP) in power-down, with VGP at VDD and VGN at VSS; the class-AB NMOS and its cascode
  share that voltage, because VABC goes to VDD in power-down (design review D2);
- the input pairs in power-down, with DN1 and DN2 held at VDD and DP1 and DP2 at VSS: an N pair device whose
  gate sits at VSS has VDD from gate to drain, and so has a P pair device whose gate sits at VDD.

At every PD release the pull-off XMOFF_SWP, as it turns off, lifts VSWP and the replica node XSWP above VDD
until VBN is up. This is the largest voltage across a device in a wake-up (XMN_SWP from gate to drain and from
drain to source), and meanwhile XSWP forward-biases the drain junction of XMSWP_L. No bench reads these nodes
through a wake-up; the bias bench reads VSWP at its DC operating points alone.

In the CI run at 1793a0a the largest drain-source voltage that a bench prints is 3.62 V (startup bench,
ff_hot). On the netlists of the CI run at 822c0dc, before the modes, the supply and startup benches read a largest
drain-source voltage of 3.66 V at ff_cold. It was VGP - VGN on the
class-AB pair (XMABP and XMABN) as PD is asserted: VGP rises 58 mV above VDD and VGN dips 5 mV below VSS,
10.7 ns after PD starts to rise, and the excess over VDD lasts 4 ns above 10 mV and 23 ns above 1 mV. VCP's
rise through the cascode MC4 lifts VGP faster than the 2/0.5 um pull-off XMOFFP holds it, and VABP's rise on
XMABP most likely adds to it. Both class-AB devices are already off at the peak.

The rail figures read only OUT, VGP and VGN. With every node saved, runs of the supply and startup decks at
ff_cold outside CI, on the same netlists, showed larger voltages on nodes that floated in power-down:

- PD lifts DN1, DN2 and FA, which nothing drives in power-down, up to 0.43 V above VDD (4.03 V), most likely
  through the gate overlap of the top sources and cascodes as VBS and VCP swing up by 1.2 V to 1.4 V. They stay
  near 3.8 V through power-down, where only junction leakage sets their level, so the model's figure there is
  uncertain. The floating source's NMOS (XMFN) then has up to 3.98 V from gate to drain, and the N pair's
  drains stand up to 4.03 V above the substrate. The same rise, 0.16 V to 0.38 V above VDD, shows at tt and
  ss_hot. DN1, DN2, DP1 and DP2 are now held at the rails in power-down (design review C3), and the handover
  bench keeps them within 0.1 V of the rails. FA has no hold, and its level in power-down on this step's
  netlists was not read.
- After the PD release VABN dips to -150 mV for about 0.5 us, which puts 3.75 V on XMABN_I1 and XMABN_I2. What
  pulls it below VSS was not traced.

The supply bench prints the input pairs' largest drain-source voltage over a DC sweep of the common mode from
VSS to VDD with OUT at mid-supply (pair_vds_n_v and pair_vds_p_v). It falls at the far rail: XMN1 with the
common mode at VSS and XMP2 at VDD. At ff_cold it is 3.04 V for the N pair and 3.07 V for the P pair, inside
the rating and below the first cut's 3.16 V and 3.10 V.

What is not done
----------------

The stretch row noise_1k is missed at every corner (see Noise): the quiet redesign and its three recorded
attempts brought it from 161 to 103.5 nV/rtHz at tt, above this stage's floor of 64.7 nV/rtHz, and the pairs
alone exceed 60 nV/rtHz at ss_hot. The stretch row offset_step is missed at ss_cold and ff_cold, and its three
recorded attempts are in doc/failures.rst. No bench measures the transistors' own distortion, and the model's
THD does not stand in for it (see Real-number model).

Open faults and unfinished checks (doc/design_review.rst):

- the row model_kick is missed: the model settles a sampling kick near the rails 22 % to 42 % earlier than the
  transistors, against 20 % allowed, after five recorded attempts (see Sampling kick), and it stands in
  signoff/pending;
- the planted fault pd_pulloff is not caught, because the design holds VGP at VDD in power-down by another path
  (see Power-down), and it stands in signoff/pending;
- the follower loop's own UGF at the ends of its range reads 2.60 MHz and a ratio of 1.665 at ss_hot, and lower
  at ss, 3.6 V and 85 C, on the whole extraction (finding 29, see Two UGF readings); no row holds this reading;
- a 79 MHz oscillation after the PD release at ss_cold, seen only with the NMOS cascodes' bias raised before
  the modes, which was most likely a second state of the design itself (finding 24); whether the gate
  capacitors remove it was not run;
- FA has no hold in power-down, and its level there was not read on this step's netlists (finding 22);
- the LP wake-up after a PD release at ff_hot with the input at 0.2 V is 1.8 us slower on the whole extraction
  than on the schematics, and the wired node behind it was not traced (finding 38);
- in LP at ff_cold the output pair idles at 21.5 uA against the 21.9 uA of out_quiescent_lp, and the LP supply
  current read 70.98 uA there with the input and output stages extracted, where no row holds it (finding 37);
- the bias block extracts to 58 devices and the output stage to 24, against 55 and 20 set aside for them. The
  input stage's 48 dummy fingers, drawn as its two-finger units, could be single fingers, which would take
  about 20 devices and some CPU time off every bench; that was not done.

The sections Supply current by block, Low-power mode, Two UGF readings, Input-stage transconductance, Noise and
Offset across the handover keep the figures of the CI run at 1793a0a, on the extracted
input stage with the schematic bias, summing and output stages; the whole extraction's value of every row at tt
and its worst corner are in Schematic and whole extraction. The crossings and the 300-sample offset run were
run outside CI on the whole extraction at commit ecb3263, and `make lp-corners` at the same commit ran every LP
row at all five corners. The NQS run on the whole extraction found no operating point and gave no figure (see
Pair fT and the bottom mirror's pole). The wake-up, two-UGF and 3.66 V traces, the device figures of the
offset step and the chip THD figures come from runs outside CI on the netlists of commit 822c0dc, each named where it is used.
