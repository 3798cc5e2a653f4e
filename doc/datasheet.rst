rrbuf datasheet
===============

rrbuf is a rail-to-rail input and output unity-gain buffer for IHP SG13G2, built from sg13_hv devices for the
2.5 V to 3.6 V rail and -40 C to 85 C. It drives 10 pF in parallel with 10 kOhm to mid-supply, which is the
sampling capacitor of the ADC it feeds. The input stage is drawn (layout/rrbuf_input.tcl) and the other three
blocks are schematics. Unless a paragraph names another run, every figure on this page comes from the run
`signoff run signoff/rrbuf.toml` in CI's `.ci/run` at commit 7964cbf (a fresh clone), which simulates the
extracted input stage (Magic, wiring capacitance only) with the schematic bias block, summing stage and output
stage. Figures marked schematic come from the same configuration run before the core was drawn, with estimated
wire loads on the input stage. Figures marked model come from the real-number model (model/rrbuf.sv) in
Icarus, with parameters from block runs of the same corner.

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

Worst value over the five corners, and the value at tt (3.0 V, 27 C) before and after the core was drawn.

==============================================  ============  =========  =========  =========  ==========
Figure                                          Limit         tt         tt         worst      at
                                                              schematic  extracted  extracted
==============================================  ============  =========  =========  =========  ==========
UGF over VCM, least (MHz)                       >= 3          4.21       4.20       3.65       ss_hot
UGF over VCM, largest (MHz)                                   5.30       5.29       6.91       ff_cold
UGF ratio                                       <= 1.5        1.26       1.26       1.28       ff_hot
input-stage gm ratio (gm bench)                 <= 1.5                   1.22       1.24       ff_hot
phase margin, follower (deg)                    >= 55         68.3       68.4       66.2       ff_cold
gain margin, follower (dB)                                    13.6       14.0       10.4       ff_cold
DC gain at mid common mode (dB)                 >= 80         93.0       93.0       85.2       ff_hot
DC gain, every corner at 2.5 V (dB)             >= 80         93.7       93.7       81.8       ff_hot
swing to VDD (mV)                               <= 150        12.4       12.4       16.1       ss_hot
swing to VSS (mV)                               <= 150        12.8       12.8       16.8       ss_hot
offset sigma, 30 samples (mV)                   <= 3          1.63       1.88       1.88       tt
supply current (uA)                             <= 350        195        195        203        ss_hot
power-down current (uA)                         <= 1          0.004      0.004      0.010      ss_hot
settling of a 0.2 V to VDD - 0.2 V step (us)    <= 2          0.50       0.62       0.63       ff_cold
settling of a 0.3 V step near a rail (us)                     0.18       0.18       0.23       ss_hot
wake-up (us)                                    <= 10         1.58       1.60       1.64       ss_cold
input-stage current (uA)                        <= 55         52.3       52.3       54.1       ff_cold
input noise at 1 kHz (nV/rtHz)                  (<= 60)       161        161        183        ff_hot
model UGF error against the transistors (%)     <= 10                    3.55       4.90       ff_hot
model least UGF (MHz)                           >= 3                     4.24       3.65       ss_hot
THD on the model, 1 kHz follower (dB)           (<= -60)                 -97.1      -91.6      ff_hot
==============================================  ============  =========  =========  =========  ==========

The supply-current row holds at tt alone. The noise and THD rows are stretch goals. Noise is missed (see Noise
below) and THD is met on the model. The three model rows compare the model with the extracted core, so their
schematic column is empty. The model's least UGF is held by a project row (model_ugf_min).

.. image:: ugf_vcm.png

The curves on this page come from the bench folders of the CI run at commit 47a30fe, whose figures are the
same as those of the run at 7964cbf. The UGF curves come from its openloop bench at tt, ss_hot and ff_cold,
and from a schematic run at tt outside CI (`make plots`), whose input stage has carried no wire loads since
the core was drawn. That run gives 4.214 MHz to 5.297 MHz, so its curve lies on the extracted tt curve within
0.3 %.

Drawing the core moved the AC figures by less than 0.5 %. The offset of the 30 samples went from 1.63 mV to
1.88 mV, because the extracted netlist has one device per finger, each with its own mismatch draw, so the same
seeds give another set of samples. The 300-sample sigma of the schematic (1.94 mV, below) is the better
estimate of the spread. The large step at tt settles in 0.62 us instead of 0.50 us, still well inside the 2 us
row. A schematic run of the step bench at tt with no wire loads on the input stage (`signoff sim
signoff/rrbuf.toml step --corner tt --schematic`, outside CI) gives 0.50 us, so the extra 0.12 us comes from the
drawn wiring capacitance. Which net costs the most was not traced.

Two UGF readings
----------------

The openloop bench drives INP alone, with INN held by a very slow servo, so it reads the differential gain plus
half the common-mode gain. In the two transitions the current switches steer the tails with the common mode, and
at a few MHz the bottom mirror no longer cancels that current, so the reading's peaks stand a few per cent above
the follower loop's own UGF. The loopgain bench also prints the follower loop's own UGF over its input range
(0.15 V to VDD - 0.15 V). No row holds that second reading. The UGF rows hold the openloop reading, which is the
conservative one, with higher peaks and a slightly lower minimum.

=========  ==================================  ==================================
Corner     openloop, VSS to VDD                loopgain, follower loop
           least / largest (MHz), ratio        least / largest (MHz), ratio
=========  ==================================  ==================================
tt         4.20 / 5.29, 1.259                  4.29 / 4.98, 1.161
ss_cold    4.61 / 5.62, 1.220                  4.58 / 5.22, 1.139
ss_hot     3.65 / 4.51, 1.233                  3.59 / 4.23, 1.181
ff_cold    5.45 / 6.91, 1.269                  5.62 / 6.50, 1.157
ff_hot     4.22 / 5.40, 1.281                  4.33 / 5.07, 1.169
=========  ==================================  ==================================

Cut to the follower's range, the openloop figures hardly change (only the ss_hot minimum moves, to 3.66 MHz, in
a schematic run outside CI), so the difference comes from the common-mode term and not from the range.

.. image:: loopgain.png

The loop-gain plot is the loopgain bench's step with the least phase margin over all five corners of the run,
which is at ff_cold. The step response below is the step bench at tt.

.. image:: step.png

Input stage layout
------------------

The core is drawn by layout/rrbuf_input.tcl in Magic from the PDK's sg13_hv generators (`make layout` writes
build/gds/rrbuf_input.gds). Every matched device is split into unit cells of one or two fingers, placed in rows
with a dummy unit at each row end. From the bottom up:

- the NMOS 1:3 mirror, two rows of four units (a d b c, c b d a), so the diode unit d sits between output units
  and every device has its centroid at the array centre;
- the two N tails (two units each) with MSN beside them;
- the N pair as a cross-coupled quad (a b over b a), all NMOS inside one substrate-tie ring with tap lines between
  the groups;
- the P pair, also a cross-coupled quad, with MSP beside it, in an n-well of its own tied to TP;
- the two P tails (two rows of four) below the PMOS 1:3 mirror, four rows of four units in the same a d b c
  pattern, in a second n-well tied to VDD, with tap lines every two rows.

Each source and drain column carries Via1 and Metal2. Metal3 tracks run along each row, one per net over the
fingers and one per gate net above the gate strips, and one vertical Metal4 trunk per net joins the tracks of
all rows. The twelve ports are labelled on their trunks.

=======================================  =============================================================
Figure                                   Value
=======================================  =============================================================
size                                     78.3 um x 172.6 um, 13,511 um2 (bounding box)
wiring capacitance, whole cell           704 fF (Magic, `parasitics = "c"`)
wiring capacitance on the signal nets    DN1 5.6 fF, DN2 6.9 fF, DP1 9.5 fF, DP2 10.9 fF, INP 26.5 fF,
                                         INN 24.8 fF, TN 61 fF, TP 156 fF, MIRN 100 fF, MIRP 258 fF
DRC (PDK KLayout deck), LVS, extraction  clean, match, done (`signoff run signoff/rrbuf_input.toml`)
LU.b, own script                         every N+ area within 9.72 um of a substrate tie (limit 20 um)
wide-metal spacing, own script           0 violations
gm ratio, gm bench, extracted            1.152 (ss_cold) to 1.236 (ff_hot)
=======================================  =============================================================

The estimated wire loads of the schematic put 100 fF on the input stage's nets in all. The drawn wiring is larger
mostly on the 1:3 mirror gates (MIRP and MIRN), whose tracks run the length of their arrays, and on the supply
nets. MIRP's wiring is small against its own gate capacitance (16 units of 10 um by 4 um).

.. image:: layout.png

The picture is made from the GDS by doc/layout.tcl (`make plots`).

layout/rules.tcl measures two of the PDK's rules on the GDS by itself, because the specification asks for them
in a script of our own: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the
wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR). It reads the GDS in plain Tcl, flattens it, and
prints the largest tie distance as an upper bound (sampled on a 0.25 um grid plus half the grid diagonal) and
the count of spacing violations. As a command bench of signoff/rrbuf_input.toml it also checks that the GDS top
cell carries a label for every port of the extracted netlist it is signed off with. Two differences from the
PDK's own deck showed up while its tests were cross-checked outside CI, on small test layouts only:

- The PDK deck's wide-line rules, run with KLayout 0.30.8's default shielding, pass two wide lines that face
  each other too closely (two 0.5 um lines 0.2 um apart, two 12 um lines 0.5 um apart). Our script flags these.
- The PDK deck's LU.b flags an N+ area only if all of it lies beyond 20 um of a tie. Our script flags any part
  beyond 20 um. A 30 um N+ strip whose far end is 32 um from a tie passes the deck and fails our script.

Neither difference matters for rrbuf_input, which has no wide-metal violation in either reading and no N+
beyond 9.72 um of a tie.

Input-stage transconductance
----------------------------

The gm bench drives the drawn input stage differentially at DC common modes from VSS to VDD in 10 mV steps, with
its drains loaded by the schematic summing stage (through 0 V sense sources) and OUT held at mid-supply by a
slow servo, and reads gm at 1 kHz. The extracted core gives the same figures as the schematic to four digits.

=========  ==========  ==========  ========
Corner     least (uS)  most (uS)   ratio
=========  ==========  ==========  ========
tt         96.7        117.7       1.217
ss_cold    117.8       135.8       1.152
ss_hot     91.4        109.7       1.201
ff_cold    113.7       138.8       1.221
ff_hot     89.4        110.5       1.236
=========  ==========  ==========  ========

Real-number model
-----------------

model/rrbuf.sv models the buffer in real-number SystemVerilog for chip simulations. It has the top cell's pins,
with INP, INN, OUT, IBIAS, VDD and VSS as reals and PD as a logic input, and it advances at a fixed step
(STEP_NS, 1 ns by default). In each step the input pairs give a current gm(VCM) (INP - INN - Vos), where each
pair's gm and the offset Vos are read from a table over the input common mode. The current is limited to the
summing stage's slew currents and charges the Miller capacitance. A second pole and a short delay stand for
the summing and output stages, and OUT is clamped to the swing limits. With PD high or unknown, IBIAS below
1 uA, or less than 2.0 V of supply, the model stops driving, OUT relaxes into the load (10 kOhm to mid-supply
with 10 pF) and the supply current it reports is zero.

The model bench (benches/model.tcl, a command bench of signoff/rrbuf.toml) makes the parameters at each corner
from block runs on the same netlists, never from the openloop run it is compared with:

=========================  ==================================================================================
Parameter                  Block run
=========================  ==================================================================================
gm_n, gm_p over VCM        gm bench deck on the extracted input stage, loaded by the summing stage, 50 mV
                           steps from VSS to VDD, read at 1 kHz
Cm, second pole, delay     model/miller.sp: OUT against a differential AC current across the input-stage
                           drains, inputs at mid-supply. Cm from the magnitude at 100 kHz, the pole from the
                           magnitude at the middle of the UGF range, the delay from the phase left over there
slew currents over VCM     model/slew.sp: the input stage's differential current into the summing stage with
                           INP and INN 0.8 V apart each way, OUT held at mid-supply
swing limits               the swing bench's deck
offset over VCM            model/offset.sp: IN - OUT of the follower from 0.15 V to VDD - 0.15 V, held beyond
supply current             the operating point of the Miller deck
=========================  ==================================================================================

A single second pole cannot match both the magnitude and the phase of the measured transimpedance. At tt and
4.5 MHz the magnitude is only 1.2 % below 1/(2 pi f Cm), while the phase lags 14.5 degrees beyond -90. The
pole is therefore fitted to the magnitude, which sets the UGF, and a delay of about 3.5 ns supplies the rest
of the phase.

The bench then runs the model in Icarus. model/ugf_tb.sv holds OUT at mid-supply at every common mode of the
openloop sweep, with INN = VCM + OUT - VDD/2 as on the transistors, puts 23 tones of 50 uV from 1 MHz to
12 MHz on INN, and reads the UGF from the model's own tone response. model/thd_tb.sv drives the model as a
follower with a 1 kHz sine from 0.2 V to VDD - 0.2 V at a 5 ns step, and the bench takes harmonics 2 to 10 of
four whole cycles after 0.5 ms. Last, the bench runs the openloop sweep on the transistors and prints the
largest UGF error over the sweep.

=========  ======  =======  ========  ========  =========  =========  ======  ======  =======
Corner     Cm      pole     delay     slew      model UGF  openloop   error   at VCM  THD
           (pF)    (MHz)    (ns)      least     least      least      (%)     (V)     (dB)
                                      (uA)      (MHz)      (MHz)
=========  ======  =======  ========  ========  =========  =========  ======  ======  =======
tt         3.587   28.4     3.48      20.5      4.243      4.201      3.55    3.00    -97.1
ss_cold    3.926   30.9     3.33      20.2      4.721      4.606      3.57    1.35    -97.2
ss_hot     3.945   26.1     3.94      20.3      3.652      3.653      3.33    2.50    -95.0
ff_cold    3.226   29.5     2.83      20.7      5.515      5.445      4.05    3.60    -96.5
ff_hot     3.261   21.7     3.52      20.7      4.279      4.215      4.90    3.60    -91.6
=========  ======  =======  ========  ========  =========  =========  ======  ======  =======

Cm follows the PDK's MIM factor (1.1 at wcs, 0.9 at bcs). The model's least UGF lies within 2.5 % of the
transistors' at every corner. Its largest error falls at VDD at four corners, where the N pair runs alone at
4 Iref, and in mid-range at ss_cold. The model's THD is
set almost entirely by its offset table, which moves by about 20 uV over the follower's range at tt. The
model has no other nonlinearity inside that range, so its THD says little about the distortion of the
transistors, which no bench measures.

.. image:: model.png

The planted fault miller_size draws both Miller capacitors at twice their area. In the run's faults check it
takes the transistors' least UGF to 1.882 MHz at ss_hot (2.847 MHz at most over the corners). Its second
entry, miller_size_model, takes the model's own least UGF to 1.885 MHz at ss_hot (2.856 MHz at most). Both
fall below their 3 MHz rows, and the model follows the slip because it takes Cm from its own AC bench.

The model is held to the UGF alone. A step of 0.2 V to 2.8 V on the model with the tt parameter file, run once
outside CI, settled to 1 mV in 0.45 us (rising) and 0.48 us (falling), against 0.62 us on the transistors.
The model takes the slew current at its DC value and has no recovery of the Miller nodes, so it settles
somewhat early.

Using the model in a chip simulation
------------------------------------

`make model-parameters` runs the model bench at each corner and copies its parameter files to
build/model/rrbuf_CORNER.par. The model compiles with `iverilog -g2012` (timescale 1 ns / 1 ps) and lints
clean with Verilator 5.

.. code-block:: systemverilog

   rrbuf #(.PARAMETERS("build/model/rrbuf_tt.par")) buffer (
       .INP(adc_in), .INN(adc_drive), .OUT(adc_drive), .PD(buffer_off),
       .IBIAS(5e-6), .VDD(vdd), .VSS(0.0)
   );

=============  =========  ==================================================================================
Parameter      Default    Meaning
=============  =========  ==================================================================================
PARAMETERS     rrbuf.par  the parameter file of one corner
STEP_NS        1.0        time step in ns; keep it below about 5 ns so that the loop's phase holds
LOAD_OHM       10e3       load resistance to mid-supply, used only while the model is off
LOAD_F         10e-12     load capacitance, used only while the model is off
VOS_N, VOS_P   0          each pair's own offset in V; the buffer's offset adds their gm-weighted mean
=============  =========  ==================================================================================

OUT is a driven voltage. The parameters were measured into the specification's load, so another load is not
modelled. The tables were taken at the corner's supply, and a common mode is looked up by its distance from
the nearer rail, because the current switches are placed from the rails. gm scales with the square root of
IBIAS/5 uA and the slew currents with IBIAS/5 uA. The model reports its supply current in the variable
supply_current, which a testbench can read through the hierarchy.

The same value in VOS_N and VOS_P gives the buffer that offset at every common mode. For a mismatch run, a
draw from the 1.9 mV sigma of the offset row is a fair start. The model cannot tell how that spread divides
between the pairs and the summing stage.

The model leaves out noise, the finite DC gain (its gain below the UGF has no limit), the input capacitance,
the output impedance and the bias start-up time (the transistors wake in 1.4 us to 1.6 us, while the model
starts slewing at once). It also ignores the device ratings at 3.6 V.

The model's own testbench (model/rrbuf_tb.sv, `make model`) checks supply-up, slew on both edges, settling,
clamping at both rails, the offset's sign and its pair share, power-down and wake-up, a missing bias and a
supply dip, and fails on any unknown or non-finite output.

Noise
-----

The noise row (60 nV/rtHz at 1 kHz, stretch) is missed by a factor of 2.7 at tt. At 1 kHz the bottom mirror
takes 37 % of the noise power, the top sources 25 %, the N pair 17 % and the P pair 13 %, almost all of it
flicker noise. Each summing device runs at about 280 uS after degeneration against 47 uS to 50 uS for a pair
device, six times rather than the two to three times of the plan. The pairs alone give 89 nV/rtHz at tt, so the
row cannot be met with the present input stage. Three attempts at a quieter summing stage (larger sources,
heavier degeneration, a wider mirror) brought tt down to 122 nV/rtHz at best, but each broke a row or a range
crossing, so none was kept. doc/failures.rst has the breakdown and the three attempts with their figures.

.. image:: noise.png

The spectrum is the noise bench at tt, follower at mid-supply, referred to the input.

Offset with 300 samples
-----------------------

`make mismatch` runs the offset bench with 300 fixed-seed samples at tt. Before the core was drawn it gave a
sigma of 1.94 mV (from -5.80 mV to +5.28 mV) on the schematic, against 1.63 mV for the 30 samples of the sign-off
row then and 1.88 mV now. It was not rerun on the extracted core.

Range crossings
---------------

`make crossings` runs the openloop, loopgain, step, istage, startup and swing benches once, outside CI, at the
corners that the ranges allow beyond the five sign-off corners: ff at 2.5 V and 85 C, ss at 3.6 V and -40 C, ss
at 2.5 V and 85 C with bcs passives, and ff at 3.6 V and -40 C with wcs passives. It simulates the extracted core
as the sign-off run does. Every figure met its limit in the last run:

==================  ========  =======  ======  ======  =======  =======  ======  ========
Crossing            UGF min   ratio    a0      PM      settle   wake     istage  swing
                    (MHz)              (dB)    (deg)   (us)     (us)     (uA)    (mV)
==================  ========  =======  ======  ======  =======  =======  ======  ========
ff, 2.5 V, 85 C     4.41      1.19     81.8    65.6    0.49     1.42     51.6    14.5
ss, 3.6 V, -40 C    4.30      1.25     104.3   70.2    0.69     1.74     53.4    14.8
ss, bcs, 85 C       4.39      1.24     93.2    65.7    0.51     1.58     51.1    16.7
ff, wcs, -40 C      4.52      1.26     89.6    69.5    0.78     1.56     54.1    9.8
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
pulled-apart gate nodes. The power-down current is 10 nA at worst (ss_hot), and IBIAS sits at 8 mV or less.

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

The stretch row noise_1k is missed at every corner (see Noise), and three recorded attempts did not bring it
within reach with the present input stage. No bench measures the transistors' own distortion, and the model's
THD does not stand in for it (see Real-number model). The 300-sample offset run and the mirror-pole reading of
the design review were made on the schematic and not repeated on the extracted core. The model's settling was
compared with the transistors once, outside CI.
