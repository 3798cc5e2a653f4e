Design failures
===============

Each entry is a failure that a bench or a run showed, with its cause and the fix that went in or the reason
that none did. Figures are from the schematic.

Summing sources and bottom mirror in triode
-------------------------------------------

The first operating point at tt (3.0 V, 27 C) had the top sources at 36 uA instead of 50 uA, with 47 mV across
them, and the bottom mirror at 0.13 V drain-source against 0.28 V saturation. The cascode gate lines VCP and
VCN came from bias legs that did not drop the degeneration voltage nor the sources' own saturation voltage.
We rebuilt both legs as a cascode replica on top of an rppd copy of the degeneration and a triode leg that
stands in for the source's saturation voltage, so the lines follow process and temperature.

Current in power-down
---------------------

The supply bench read 18 uA in power-down at tt, still falling 50 us after the PD edge. The pull-offs take VGP
to VDD and VGN to VSS, which puts the whole supply across the class-AB pair, and the class-AB gate lines VABN
and VABP only decayed through their own diode stacks. rrbuf_sum has no PD pin, so it now senses power-down
itself: a bias unit on VBN holds a node low against a weak pull-up, and once VBN falls that node switches off
the class-AB gates and the top-source gate line. Power-down current is now 3.6 nA at tt.

Input-stage current above 5.5 Iref
----------------------------------

istage read 56.0 uA at tt near VDD, against the 55 uA row, and the startup bench failed at ff_cold for the same
reason. The bench's PMOS bias mirror (L = 2 um) delivered about 5.3 uA because of its drain-voltage difference,
every bias unit and 1:3 mirror added their own channel-length modulation, and the mirror gain came out near 3.2.
The bench mirror went to L = 10 um, the bias units to L = 4 um and the 1:3 mirror units to L = 4 um. istage
now reads 54.1 uA at worst (ff_cold).

Lost operating point in the openloop sweep
------------------------------------------

With the servo of the plan (1 GOhm and 1.59 mF, corner 1e-7 Hz), ngspice's Newton iteration failed at ss_cold
near VCM = 0.45 V, and its transient fallback returned a state with the servo capacitor uncharged, so INN sat
1.2 V below VSS and OUT at a rail. A clamp on the servo output removed that state but made a new one, in which
the clamped servo has no gain and OUT rests at a rail. A level-shifted unity loop (INN = OUT + VCM - VDD/2)
converged, but it closes the loop at AC as well, so the inputs carry the full common-mode signal and the
reading picks up the common-mode gain: it gave UGF ratios about 0.05 higher than the final bench. The bench now
keeps the plan's arrangement (AC on INP, a 1e-7 Hz servo on INN) but builds the low-pass from an inductor and a
capacitor. The inductor is a short for the operating point, so Newton sees a level-shifted follower, and 1 TOhm
from every node to ground (`.options rshunt=1e12`) lets it converge at ss_cold without the transient fallback.
Every step still checks that OUT is within 20 mV of mid-supply before the AC run.

DC gain below 80 dB at ss_cold, ss_hot and ff_hot
-------------------------------------------------

a0 read 71.4 dB, 73.5 dB and 72.5 dB there. At ff_hot the output PMOS needs only 0.53 V of VSG at its
quiescent current, while the top stack (degeneration, source and cascode saturation) needed more, so the output
cascode ran in triode (gm/gds near 8). We widened the cascodes (PMOS 320/2 um, NMOS 120/2 um), cut the
degeneration from 2.4 kOhm to 1.6 kOhm and narrowed the output pair to 80/0.5 um and 24/0.6 um, which raises its
gate voltages. A first try with L = 4 um cascodes raised ss_hot to 78 dB but left ff_hot at 72 dB and cost phase
margin. Narrowing the output pair also cut its idle current to 18 uA at tt, because the class-AB replicas kept
their old widths, and the crossing run below found the gain short again.

DC gain at ff, 2.5 V and 85 C
-----------------------------

The first run at the range crossings gave 72.8 dB at ff, 2.5 V and 85 C, with the output cascodes in triode.
The class-AB replicas went back to 1/8 of the output pair (3/0.6 um and 10/0.5 um), which brings the idle
current to 34 uA at tt and lifts VGP and VGN away from the rails. The gain there is now 81.8 dB, and the project
row dc_gain_low_supply keeps the case. A try at making the cascode bias legs' triode devices wider, to move the
sources' spare headroom to the cascodes, lowered ss_cold to 80.8 dB and was taken back.

Bench script faults
-------------------

A string comparison in an ngspice control loop (`if $level eq half`) is not supported, so the startup deck now
indexes a vector of input gains. The rppd bodies were first tied to VDD, which made r3_cmc warn about the
body voltage; they are now on VSS, the substrate.

Input noise at 1 kHz
--------------------

The noise bench reads 161.5 nV/rtHz at tt against the 60 nV/rtHz stretch row. To see where it comes from we ran
the noise bench's deck at tt with one frequency point per summary, which prints every device's share of the
output noise at 1 kHz. The rppd resistors do show up there, with both body thermal and body 1/f terms. The table
gives each group as the root of its summed squares, for the first cut and the three attempts below.

===============================================  =========  =========  =========  =========
Group at tt, 1 kHz (nV/rtHz)                     first cut  attempt 1  attempt 2  attempt 3
===============================================  =========  =========  =========  =========
N pair (XMN1, XMN2)                              67.2       67.2       67.2       67.2
P pair (XMP1, XMP2)                              58.9       58.8       58.9       58.9
top sources (XMS1, XMS2)                         81.1       33.9       43.5       43.5
bottom mirror (XMB1, XMB2)                       98.7       65.0       80.1       87.4
top degeneration (XRS1, XRS2)                    30.6       29.2       29.3       29.3
bottom degeneration (XRB1, XRB2)                 29.2       27.0       33.7       28.8
cascodes (XMC1 to XMC4)                          1.0        1.3        1.1        1.1
everything else                                  below 0.3  below 0.3  below 0.3  below 0.3
total                                            161.5      122.2      135.2      138.5
===============================================  =========  =========  =========  =========

In the first cut the bottom mirror takes 37 % of the noise power, the top sources 25 %, the N pair 17 % and the
P pair 13 %. The tails, switches and 1:3 mirrors add nothing, because their noise is common to both sides of a
pair. Flicker noise makes up about 96 % of the mirror's and the sources' share. The summing devices run at
about 505 uS each against 47 uS to 50 uS for a pair device, and the 1.6 kOhm degeneration only brings that
down to about 280 uS, so a summing device's gate noise reaches the input with about six times the weight of a
pair device's.

Note that the pairs alone give 89 nV/rtHz at tt, so the row cannot be met while the input stage keeps its
present sizes. The attempts below only try to bring the summing stage down towards the pairs. Every attempt
ran the noise, openloop, loopgain, step, swing, supply, istage and startup benches at the five corners, the
openloop bench at every corner with VDD at 2.5 V and the offset bench with 30 samples at tt, all through
`signoff sim signoff/rrbuf.toml`.

======================  =========  =========  =========  =========
Noise bench (nV/rtHz)   first cut  attempt 1  attempt 2  attempt 3
======================  =========  =========  =========  =========
tt                      161.5      122.2      135.2      138.5
ss_cold                 119.0      97.3       104.2      105.9
ss_hot                  160.8      130.7      140.1      143.0
ff_cold                 132.3      100.1      111.4      113.3
ff_hot                  183.1      137.6      153.2      156.5
======================  =========  =========  =========  =========

None of the three attempts met every row, so the first cut stays as it is.

Noise attempt 1: larger sources, heavier degeneration
-----------------------------------------------------

The top sources went to 480/4 um (W/L kept at 120, four times the area) with their VBS replica at 96/4 um, the
top degeneration to 2.4 kOhm and the bottom degeneration to 3.2 kOhm. The rppd copies in the VCP and VCN legs
were scaled with the degeneration and the triode legs widened (2.7 um and 1.1 um) to keep the cascode sources
where they were. Noise fell to 122.2 nV/rtHz at tt and 137.6 nV/rtHz at ff_hot, but these rows broke:

- startup at ff_cold. After the PD release with the input at mid-supply, the follower broke into an oscillation
  near 75 MHz with OUT swinging between 0.95 V and 2.84 V, and it kept going until the end of the run. The
  source change alone did the same, and 360/3 um or 480/2 um sources did not, so the cause is the larger gate
  load on VBS.
- ugf_ratio, ugf_min and dc_gain at ss_cold and ff_cold. The openloop bench lost its operating point at
  VCM = 0.75 V and 0.25 V. At low common mode the bottom mirror carries 70 uA, so 3.2 kOhm drops 0.22 V and
  pushes the mirror into triode. The bottom change alone lost the operating point at ss_cold as well.
- dc_gain_low_supply at ss_cold, which could not be measured for the same reason.

The least UGF also fell from 3.66 MHz to 3.51 MHz (ss_hot) and the least phase margin from 66.0 to 63.9 degrees
(ff_cold), while the offset sigma improved from 1.63 mV to 1.30 mV.

Noise attempt 2: moderate sources, wider mirror
-----------------------------------------------

The top sources went to 360/3 um (VBS replica 72/3 um) with 2.4 kOhm. The bottom mirror went to 400/2 um, so
that its lower saturation voltage leaves room for 2.4 kOhm at 70 uA, with about the same gate capacitance as
160/4 um. The leg copies were scaled and the triode legs trimmed as in attempt 1. Noise fell to 135.2 nV/rtHz at
tt and 153.2 nV/rtHz at ff_hot, and startup, phase margin (65.1 degrees at worst) and DC gain held, but
ugf_ratio read 1.544 at tt (1.56 at tt with VDD at 2.5 V). Above VCM = 2.2 V the UGF fell from 4.7 MHz to
3.4 MHz. The wider mirror has a lower VGS, so FB sits lower, and at high common mode the floating source
between FA and FB then carries the whole branch current in its NMOS while its PMOS is off (operating point at
VCM = 2.3 V, tt). FA drops by about 0.9 V and a pole-zero doublet appears between about 200 kHz and 1 MHz,
which takes about 3 dB off the gain above 1 MHz. The mirror must keep its VGS, so its size and degeneration
stay close to the first cut.

Noise attempt 3: moderate sources, mirror kept
----------------------------------------------

The top sources and their degeneration were as in attempt 2. The bottom mirror kept 160/4 um and its
degeneration went to 2.0 kOhm, with the VCN copy at 10 times that and its triode leg at 1.05 um. Noise fell to
138.5 nV/rtHz at tt and 156.5 nV/rtHz at ff_hot, and every row was met at the five corners.

==============================  =========  =======  =========  =======
Figure (worst of five corners)  first cut  at       attempt 3  at
==============================  =========  =======  =========  =======
UGF ratio                       1.280      ff_hot   1.280      ff_hot
least UGF (MHz)                 3.659      ss_hot   3.642      ss_hot
phase margin (deg)              65.97      ff_cold  65.25      ff_cold
DC gain (dB)                    85.22      ff_hot   84.16      ff_hot
DC gain at 2.5 V (dB)           81.82      ff_hot   82.76      ff_hot
swing to either rail (mV)       16.78      ss_hot   17.02      ss_hot
offset sigma, 30 samples (mV)   1.63       tt       1.45       tt
supply current (uA)             194.7      tt       194.6      tt
settling (us)                   0.631      ff_cold  0.650      ff_cold
wake-up (us)                    1.624      ss_cold  1.711      ss_hot
input-stage current (uA)        54.09      ff_cold  54.09      ff_cold
==============================  =========  =======  =========  =======

The range-crossing run (the six benches of `make crossings`, through `signoff sim benches/crossings.toml`) then
failed at ff with wcs passives, 3.6 V and -40 C. The openloop bench lost its operating point at VCM = 0, where
the bottom mirror carries 72 uA. In the first cut the mirror has 39 mV above its saturation voltage there
(operating point of the openloop arrangement at VCM = 0), and 2.0 kOhm of wcs rppd takes that away. The
loopgain bench lost its operating point at an input of 2.4 V, where Newton, gmin and source stepping all
failed. A separate operating point of the follower at 2.4 V did converge to a normal state, so this one may be
a convergence fault only, but it fails the row all the same. The first cut, rerun at that crossing, gave a
least UGF of 4.53 MHz and a phase margin of 69.3 degrees. The other three crossings met every row with
attempt 3, and the attempt was not kept.

Quiet redesign
--------------

The attempts above kept the input stage as it was. The quiet redesign changes both stages: the pairs go to
the longest L at which each device's fT stays three times the largest UGF (21/6.5 um N, 38.5/3.5 um P, the
same W/L as before), the top sources and the bottom mirror are degenerated far more heavily, and the output
pair runs at a larger gate drive to pay for the top stack's headroom. rrbuf_sum takes PD and PDB from the bias
block. Every figure in the three attempts below comes from `signoff sim signoff/rrbuf.toml BENCH --corner C
--schematic`, run outside CI on the schematic netlists. The noise bench's group figures give the breakdown.

=========================  =========  =========  =========  =========  =========
Noise at tt (nV/rtHz)      first cut  attempt 1  attempt 2  attempt 3  kept
=========================  =========  =========  =========  =========  =========
pairs                      89.3       55.2       55.2       55.2       55.2
top sources                81.1       27.3       17.0       17.0       17.0
bottom mirror              98.7       54.1       51.0       73.6       80.0
degeneration               42.3       35.5       34.8       31.1       31.1
total                      161.5      89.4       84.5       98.6       103.5
=========================  =========  =========  =========  =========  =========

The last column is the design that was kept, attempt 3 with the bottom mirror at 110/3.2 um, in the CI run at
commit 85221b5 on the extracted core (120.8 nV/rtHz at ff_hot). The row stays missed; the datasheet's Noise
section gives this stage's floor.

Quiet attempt 1: degeneration on both sides
-------------------------------------------

The top sources went to 320/4 um over 4.4 kOhm, the bottom mirror kept 160/4 um over 4.2 kOhm, and the output
pair went to 40/0.5 um and 12/0.6 um at 80 uA of idle current (class-AB replicas at 10 uA). Noise fell to
89.4 nV/rtHz at tt, but two faults showed up.

- The floating current source collapsed at high common mode. Near VDD the bottom mirror carries only 30 uA,
  so its gate FB sits lowest. When FB falls below VGN, the floating source's NMOS (MFN, gate VABN, source FB)
  wants more than the whole branch, its PMOS turns off and FA falls to just above FB. At ff_hot the UGF
  dropped to 3.72 MHz at VCM = 2.95 V, against 4.14 MHz in mid-range, and the openloop UGF ratio reached
  1.417. A later try with 3 kOhm at the bottom showed the same state at tt in mid-range, with FB at 0.85 V,
  VGN at 0.96 V, MFP off and MFN carrying 46 uA. FB rises with the mirror's current and its degeneration,
  while VGN is set by the output NMOS, so VGN must stay below FB at the lowest mirror current. The output
  NMOS went to 36/0.6 um, which lowers VGN by about 0.1 V.
- ngspice lost the operating point of the openloop arrangement at ff_cold (see below).

Quiet attempt 2: heavier degeneration
-------------------------------------

The top sources went to 480/6 um over 5.5 kOhm and the bottom mirror to 4.6 kOhm, with the NMOS cascodes at
200/2 um for a lower saturation voltage. Noise fell to 84.5 nV/rtHz at tt (96.9 at ff_hot, 63.8 at ss_cold,
87.1 at ss_hot and 68.7 at ff_cold), but these rows broke:

- ugf_ratio at ss_cold: 1.566. At VCM = 0 the bottom mirror carries 70 uA, and 4.6 kOhm left it below
  saturation, so the mirror passed less of the P pair's signal. The UGF there fell to 3.51 MHz against
  4.36 MHz at VDD, where the N pair runs alone and the mirror carries 30 uA.
- buffer and startup at ss_cold: the follower did not settle within 1 mV by the end of the run.
- phase_margin at ff_cold: the loopgain bench found no operating point.

The bottom mirror's drop at VCM = 0 is bound by the P pair above it, whose drain must stay below its source
(the P pair's VSG at 20 uA, about 0.75 V at ff_hot) by a saturation voltage. With both saturation margins
counted, 0.11 V is left at ff_hot with 4.6 kOhm and 0.18 V with 3.6 kOhm.

Quiet attempt 3: mirror at its first-cut pole
---------------------------------------------

The bottom degeneration went back to 3.6 kOhm and the switches to a quarter of a pair device's beta with
their replicas scaled alike. The openloop, loopgain, step, istage and startup benches met their rows at the
five corners, with 91.2 nV/rtHz at tt. The model bench's new mirror-pole figure then put the mirror's pole at
2.17 (tt) and 2.14 (ss_hot) times the largest UGF, against 2.33 to 2.74 for the first cut, because the
degeneration lowers the gate node's conductance. Shrinking the mirror
from 160/4 um to 120/3.5 um brought the ratio to 2.49 (ff_cold) to 2.88 (tt) and raised the mirror's noise
from 61 to 74 nV/rtHz. That is still below the 2.7 times that design review finding B2 asks for, at ss_cold
(2.51) and ff_cold (2.49). At the same W/L the pole goes as 1/L^2 while the mirror's input-referred flicker
goes as 1/L, so the mirror went on to 110/3.2 um: 2.82 at ff_cold and 2.83 at ss_cold (model bench, `signoff
sim signoff/rrbuf.toml model`, extracted core, outside CI), for 80.0 nV/rtHz from the mirror and 103.5 in all
at tt (CI run at 85221b5). 113/3.3 um, tried first, gave 2.71 and 2.72, too close to the row, with 77.8 and
101.7 nV/rtHz at tt. The rppd resistors went to 8 um width at the same
number of squares, which quarters their 1/f noise power. This is the design that was kept; its figures on the
extracted core are in the datasheet.

Lost operating points after the redesign
----------------------------------------

With heavier degeneration, Newton's first attempt at the operating point failed at ff_cold in the openloop,
gm and Miller decks, and so did ngspice's gmin and source stepping. Their homotopies pass through low-supply
and low-conductance states in which both current switches conduct and the two 1:3 mirrors feed each other,
which gives the path a fold. The same netlist converged with MSP held off. ngspice then falls back to a
transient operating point, in which the 1e-7 Hz servo of these decks cannot settle, so OUT ended at a rail. Two
changes fixed it:

- The switches went from half to a quarter of a pair device's beta, within the plan's range. At half, the
  openloop deck at ff_cold failed even with the second change.
- In the three servo decks, a source that is 0 V at DC and AC but 1 V in a transient makes the level shift
  follow OUT directly during ngspice's transient operating point. The follower then settles there, and the
  operating point and every AC result are those of the plain servo.

Quarter-beta switches without their replicas
--------------------------------------------

The first try at quarter-beta switches left the VSWN and VSWP replicas at the half-beta size. The switches
then took only part of their tails at the rails: the input stage drew at most 42 uA instead of 51 uA, so the
pair that is left ran below 4 Iref. The replicas now have the switches' density (6.5/16 um and 11/8 um).

Ring after the PD release, found
--------------------------------

Noise attempt 1 (before the redesign) broke into a lasting oscillation near 75 MHz after the PD release at
ff_cold with the input at mid-supply (design review finding 18). Its sizing was rebuilt on the first-cut
netlist and the oscillation came back at 70.7 MHz, OUT swinging from 0.93 V to 2.93 V with every bias line at
its normal value. In that state DP2, the Miller node below, swings up to 1.7 V against its 0.4 V operating
point, so the cascoded Miller loop has left its linear range and stays out of it. It was started by the
release order of rrbuf_sum's old local power-down sense, which freed the class-AB gate lines while the top
sources' gate line VBS, four times larger with those sources, was still on its way down from VDD (3.39 V at
0.5 us after the edge, while VABP was already back). The same netlist with PD and PDB taken from the bias
block, which releases every line on the PD edge, woke in 1.67 us. The redesign takes PD and PDB from the bias
block, and its startup bench wakes in 2.6 us to 3.2 us at the five corners (CI run at 85221b5).

Drawing the input stage
-----------------------

The first drawings of layout/rrbuf_input.tcl failed LVS and the PDK's DRC in these ways, each found by
`signoff run` with `--only drc,lvs` on the drawn core.

- VBN was shorted to VSS and VSWN to TN. The script took the gate strip's extent from every Metal2 shape above
  the source/drain vias, which took in the Metal2 caps on top of the columns, so the gate stub of a two-finger
  unit started on its source column. The gate is now found from the gate vias alone.
- Every PMOS source and drain stayed open. Magic places a cell by its bounding box, which for a PMOS unit takes
  in its n-well, so the units landed 0.62 um away from where the tracks put their vias. Units are now placed by
  their origin.
- Metal2 notches (M2.b) where a gate stub left from the gap between two finger pads. Stubs now leave from the
  first finger's pad.
- Via3 spacing (V3.b) between a ring's via stack and the last gate track, with the ring 0.2 um above that
  track. The rings now keep 1.0 um.
- Activ notches (Act.b) where a tap line stopped 0.08 um short of its ring. The tap lines now run into the ring.
- ThickGateOx narrower than 0.86 um (TGO.f) along the top edge of each ring, where no device is close enough
  for the PDK's generated oxide to merge. The top and bottom ring lines now carry 0.36 um of tap diffusion
  instead of 0.3 um, and the n-wells grow to keep their 0.62 um around the wider taps (NW.e1).

Drawing the output stage
------------------------

layout/rrbuf_out.tcl met these on its way to a clean DRC and LVS (`signoff run signoff/rrbuf_out.toml --only
drc,lvs`) and in its extraction.

- The 1 um finger of XMOFFN has via columns 0.77 um tall, too short for two tracks and below the 1 um that
  the shared unit reader takes for a column. Its columns now carry their Metal2 0.45 um further down, and the
  block script reads that unit itself.
- At the generator's 90 % via coverage the same finger's column Metal2 ended 0.19 um from the gate pad
  (M2.b). Its columns cover 70 % of the finger.
- The stage extracts to 24 devices, four more than the 20 set aside for it in the CPU plan. The sixteen
  output fingers and the two pull-offs are fixed by the class-AB replicas they copy, and each Miller capacitor
  needs two units because the generator draws at most 30 um a side, so 24 is the least. Run side by side on
  the same machine, the openloop bench at ss_hot (both modes) took 178 CPU-seconds on the extracted stage
  against 152 on the schematic one, 17 % more.

Model bench: THD code took a flat record for a tone
---------------------------------------------------

The first THD code of the model bench (model/compare.tcl) only refused a record whose fundamental bin was
exactly zero. Its own test with a constant record failed, because rounding leaves a bin of about 1e-25, and so
did a test with the wrong cycle count, which picked an empty bin as the fundamental and reported a THD near
0 dB. The code now needs a fundamental amplitude of at least 1e-6 of the record's RMS value, and both cases
fail with "no fundamental".

Model bench: first Icarus UGF test read no crossing
---------------------------------------------------

The first known-answer test of the model's tone response (tests/model.test) ran the model on a 0.5 V supply to
keep the run short, and read no unity crossing at any common mode. The model stops driving below 2.0 V of
supply, so OUT only relaxed into the load. The test now runs at 3.0 V with a flat gm table and reads
gm / (2 pi Cm) within 0.5 % at all 61 common modes.

Offset step across the handover
-------------------------------

Since the quiet redesign the model's THD reads -79.8 dB at ss_cold against about -90 dB at tt, and a 1 kHz
follower on the transistors agrees. The offset bench now prints the follower's error with the P pair alone
(input 0.3 V) and with the N pair alone (VDD - 0.3 V), and their difference, the step. On the extracted core
the step is -0.362 mV at ss_cold, -0.177 mV at ff_cold, -0.141 mV at tt, -0.132 mV at ss_hot and -0.057 mV at
ff_hot (CI run at 822c0dc).

The cause is the bottom mirror (XMB1 and XMB2, 110/3.2 um over 3.6 kOhm). With the P pair alone at 4 Iref the
mirror carries about 70 uA, and at ss_cold its VCN leg leaves it 0.150 V from drain to source against a 0.193 V
saturation voltage. In triode its output conductance is 115 uS, against 3 uS with the N pair alone at 30 uA.
The NMOS cascodes above it have different drains: MC1's is FB, the mirror's gate, and MC2's is VGN, 0.33 V
lower. Through the cascodes that difference puts 1.6 mV between DP1 and DP2, which the triode mirror turns into
43 nA between its two sides. The P pair must supply that current, which is 0.37 mV at its 116 uS. At tt the
mirror is only 7 mV into triode (41 uS), which leaves 0.15 mV. The top sources take no part: their currents
differ by under 0.1 nA in every state. These figures come from DC follower sweeps with the kit's operating-point
values, on the schematic and on the extracted core alike, outside CI.

The VCN leg sets DP from an rppd copy of the degeneration at 50 uA plus a triode leg. At cold the triode leg
drops least (0.200 V at ss_cold against 0.289 V at ss_hot) while the wcs rppd makes the mirror's own
degeneration drop largest, so ss_cold is the worst main corner. Each attempt raised the VCN leg's drop at cold:

1. rppd copy from 70 um to 105 um long, leg kept. The step at ss_cold fell to -0.082 mV and the model's THD
   there to -91.6 dB. DP rose at every corner, and at ff_hot the cascode MC2 kept only 11 mV over its
   saturation voltage, so the DC gain fell from 92.0 dB to 82.5 dB (81.7 dB at 2.5 V), 1.7 dB from its row.
2. rppd copy 168 um long and a triode leg of 4.5/3 um instead of 1/3 um, so the added drop does not grow with
   temperature. The steps fell to -0.038 mV to -0.068 mV at the five corners and every row held at ff_hot. At
   ss_cold, input at mid-supply, the buffer fell after the PD release into a lasting 79 MHz oscillation, OUT
   swinging from 0.89 V to 1.55 V with VGP and VGN moving about 1 V. The same deck wakes cleanly on the design
   as it is. A sweep of the VCN leg's size put the first ringing variant at DP2 = 0.526 V at ss_cold and mid
   common mode, against 0.433 V in the design. Once started, the ring survives with VCN pulled below the
   design's own value, so it is most likely a second state that the design has as well, which the PD release
   path reaches only with DP2 raised. Its loop was not traced.
3. rppd copy 140 um long and a 2.25/3 um leg, which keeps DP2 at 0.492 V at ss_cold, 34 mV below the ring.
   Every row held at the five corners, the steps fell to -0.079 mV (ss_cold), -0.093 mV (tt) and -0.107 mV
   (ss_hot), and the model's THD rose to -91.8 dB at ss_cold, -89.1 dB at ss_hot and -93.8 dB at tt. But the
   open-loop gain at 1 Hz at ff_cold read 134.7 dB against 114 dB, and a sweep down to 0.1 mHz showed why: at
   mid common mode the low-frequency gain was inverted, -146 dB with a right-half-plane pole near 0.2 Hz. The
   DC gain row read only the gain's magnitude, so it passed. The design as it is has the same inversion at
   ff_cold, but only with the common mode above about 2.45 V (-119 dB at 3.0 V, pole near 7 Hz).

None of the three is kept. The third would fail the DC gain row once the gain is read with its sign, and it
brings the buffer within 34 mV of a wake-up that oscillates. The openloop bench now reads a0 with the sign of
the gain at 1 Hz and prints the number of common modes whose gain is inverted there (a0_inverted_steps), which
is 24 of 73 at ff_cold for the design as it is. The step is held by the stretch row offset_step (0.15 mV) and
stays missed at ss_cold and ff_cold, and the model's THD at ss_cold stays at -79.8 dB, inside the
specification's -60 dB stretch row. The inversion at ff_cold and the ring are open (doc/design_review.rst,
findings 23 and 24), and a fix of the step waits for them.

Inverted low-frequency gain: avalanche in the class-AB NMOS
------------------------------------------------------------

The open-loop gain at 1 Hz was inverted at ff_cold with the common mode above about 2.45 V (design review,
finding 23), and with the first cut of the low-power mode it was inverted at 56 of 73 common modes at ff_cold and
62 at ff_hot. The kit's operating-point values at ff_hot, mid common mode, showed the cause. The class-AB NMOS
XMABN (18/1 um, drain VGP, source VGN, body VSS) sees VGP - VGN, about VDD - 1.4 V, which is 2.2 V at 3.6 V. At
that drain voltage its avalanche current to the substrate (PSP's iavl) was 4.5 nA, and on a single device it grows
from 0.03 nA at 1.5 V to 20 nA at 2.25 V. The current leaves VGP and falls as VGN rises with the summing node, so
it acts as a negative conductance on the high-impedance node, about as large as the cascodes' output conductance.
Where it wins, the stage's DC gain changes sign behind a right-half-plane pole at a few hertz. The follower's loop
still closes with its normal margin, because its gain is far above one at that pole.

A cascode with an ideal gate bias (VGN + 1.9 V) in a copy of the ff_hot LP deck removed every inverted step. The
design now has XMABN_C (18/1 um) between XMABN and VGP, its gate VABC on three stacked NMOS diodes fed by one PMOS
unit. At 2.5 V the unit runs out of headroom and VABC sits near VDD, where the cascode is a closed switch. No
common mode has an inverted gain at any corner in either mode since. The full-power DC gain at ff_hot reads
82.6 dB against 92.0 dB before, because the old figure came from a net conductance near zero. These figures come
from signoff sim runs of the openloop bench at the five corners, outside CI.

Low-power cascode bias
----------------------

In LP the replica legs that set VCN and VCP run at a quarter current. Their triode devices stand in for the
saturation voltage of the bottom mirror and of the top sources, and at a quarter current they drop about a quarter
of their full-power voltage, while the real saturation voltages fall much less. Each attempt was judged on the
openloop bench in LP (signoff sim, seven common modes per corner in a copy of the deck, outside CI):

1. Triode legs left as they are. At ss_cold with the P pair alone the bottom mirror carries 1.4 times its nominal
   current and ran 24 mV from drain to source against a 0.18 V saturation voltage. Its transfer fell, and the LP
   UGF ratio was 1.95 (1.07 MHz at VSS against 2.09 MHz).
2. Each triode device with a second one three times as long in series, shorted at full power, so the drop stays
   as at full power. The UGF ratio at ss_cold fell to 1.25, but at ff_hot, where the output pair's VGS is
   smallest, all four cascodes ran 27 mV to 43 mV from drain to source and the LP DC gain was 64 dB.
3. The second device as long as the first (twice the drop of attempt 1). LP UGF ratio 1.23 at ss_cold and at
   most 1.34 at every corner, LP DC gain at mid common mode 89 dB or more. Kept.

Low-power ring of the cascoded Miller loops
-------------------------------------------

The loopgain bench in LP read a gain margin of -0.27 dB at tt with the input at 2.60 V, and a follower in LP with
a 10 mV step at that input rang at 38 MHz with 42 mV peak to peak and did not decay. At ss_cold and ff_cold the
same ring (53 MHz to 57 MHz) kept the LP step and wake-up benches from settling at 0.2 V. Each Miller capacitor
closes a loop round its output device through a cascode: OUT, the cascode's source (DN2 or DP2), the gate node,
the output device. In LP the cascode carries 8 uA to 13 uA and its own pole (gm over the 0.7 pF to 1.3 pF at its
source) falls to about 40 MHz, while the output device carries the load's current at full strength (1.6 mS with
160 uA at ff_cold), so that loop crosses above the cascode's pole. The plan's LP as first built (attempt 1 above)
rang at ff_cold with inputs from 0.2 V to 0.6 V; the longer PMOS triode leg of attempt 3 made it ring at tt as
well. These transients ran on copies of the loopgain deck, outside CI.

1. Narrower cascodes (160/2 um PMOS, 100/2 um NMOS, alone and together), which lower the capacitance at their
   sources. Each moved the ring from one rail to the other instead of removing it.
2. Gate capacitors of 0.49 pF (cap_cmim, 18/18 um) from VGP to VDD and from VGN to VSS, which lower the crossing
   of that loop. No ring at any of the seven inputs at tt or ff_cold in LP, and the LP gain margin is 14.7 dB or
   more at every corner (CI run at 1793a0a and, for the corners it skips, at 2f69b61). Kept. The capacitors cost
   full-power phase margin (63.6 degrees at ff_cold against 68.2 in the CI run at 822c0dc) and most of the
   follower loop's own UGF at the ends of its range (2.67 MHz at ss_hot against 3.31 MHz), which no row holds
   (doc/design_review.rst, finding 29). A smaller value was not tried.

Shared node past the rails
--------------------------

The handover bench (two buffers on one node, one waking as the other goes to power-down) first read 0.49 V to
0.79 V beyond a rail at every corner. At ff_cold the waking buffer's TP fell to -0.79 V: its VBN was up 0.4 us
after the PD edge but VBP took over 1 us, and until then nothing pulled TP up while the shared node dragged it
down through the P pair's gates. Its DN2 rose to VDD + 0.45 V, released at the PD edge while the load moved the
node and no bias line was up. The bias lines' pull-offs, 10 ns to the rails, kicked the sleeping buffer's TN to
-0.28 V, TP to VDD + 0.19 V and DN1 to VDD + 0.14 V through the tails', switches' and sources' gates. Single
changes in copies of the deck at ff_cold, outside CI, sorted the remedies: a 10/4 um clamp on TP left -0.14 V;
PD-driven pulls on TN and TP fixed the sleep edges but not the waking TP; clamps on DP1 and DP2 changed nothing.
One attempt combined a 20/4 um follower on VBN holding TP (one more tail unit in the drawing), a late release
of the folding-node holds through a starved inverter on VBN, and 30 um pull-offs on VBN, VSWN, VBP, VSWP, VCP
and VBS. It met the 0.1 V row at every corner (0.093 V at ss_hot) and was kept; the LP wake-up grew by about
0.14 us.

Planted fault pd_pulloff not caught
-----------------------------------

The fault leaves out XMOFFP, the pull-off on VGP. The leakage bench first read the fault from a DC sweep with PD
held from the start, where VGP's level was set by pA-level off currents and the 1 TOhm shunts (design review
D3), and it then entered power-down from the running follower, which caught the fault at every corner (41 nA
to 124 nA). With the slow pull-offs and the late-released folding-node holds of the handover fix, the fault
passes at every corner: at the PD edge DN2 goes to VDD while VCP still sits at 2.0 V, so the top cascode MC4
carries VGP to VDD within 50 ns, and leakage keeps it there (leakage bench at tt with VGP saved, outside CI).
OUT leaks 1.04 nA at ff_hot against 0.76 nA with the pull-off. The design is not weakened to catch it, and the
fault stands in signoff/pending. A second slip on the same pull-off, drawn on VGN, was tried as a fault of its
own: it puts 3.77 mA into the forced OUT at ff_hot, but at tt, ss_hot and ff_cold the faulted leakage deck lost
its time step as the bench switch took OUT over, so signoff read no value there and did not count it as caught.
It was dropped.

CI past its CPU budget
----------------------

With every LP row at all five corners and both modes swept in the openloop and loopgain decks, CI took 93.6
CPU-minutes at 2f69b61, about 152 on the slower machine. The miller_size fault alone reran both openloop sweeps
at every corner. The decks now run one mode a run, and the LP rows that bind at one or two corners run only
there (openloop at ss_hot and ff_hot, loopgain at ff_cold, startup and the mode change at ss_hot), with
`make lp-corners` for all five: 75.4 CPU-minutes at 1793a0a and 80.2 at 6ad402c on the same netlists.

Supply shares lost with the drawn summing stage
-----------------------------------------------

The supply deck read the summing and class-AB shares from the terminal currents of named devices in
rrbuf_sum. Once the block is simulated from its extraction the devices are renumbered, the probes find
nothing and the deck writes no table, so supply_current, pd_current and supply_current_lp got no value. The
summing share is now the current of the block's own supply pin, which holds the class-AB stacks too, and the
class-AB share is no longer printed.

Summing-stage bench closed through its servo in LP
--------------------------------------------------

The first cut of the sum deck read a few kOhm into VGP and VGN in LP at ss_cold and ff_cold. There gmin and
source stepping fail, ngspice takes its transient operating point, and HELP is 1 in that point, so the AC run
saw the OUT servo closed. The deck now fails when HELP is not 0, runs one mode a run, and its LP row runs at
ss_hot and ff_hot, where the operating point converges.

Summing stage too tall for the top cell
---------------------------------------

The first cut of the drawn rrbuf_sum stacked every group in one column, 121 x 534 um, so the top cell that
places the four blocks in a row came to 389 x 635 um against 0.1 mm2 and an aspect ratio under 2. The block is
now folded into three columns side by side: the NMOS rings, the PMOS well with the cascodes, and the resistor
row with the top sources in a well of their own above it. It is 221 x 216 um. Each column carries its own
Metal4 trunks, and the 22 nets that two or three columns share are joined by Metal3 jumpers in a band above
the columns, where no column has tracks. No device, finger count or matching pattern changed, and the
extraction still holds 99 devices. The figures moved little: with the folded extraction the
openloop bench at ff_hot reads a least UGF of 4.125 MHz (4.130 MHz with the first cut) and the loopgain bench at
ff_cold a least phase margin of 61.76 degrees (61.9).

Planted fault lp_summing reached no deck
----------------------------------------

lp_summing patched only spice/rrbuf_sum.spice. Once rrbuf_sum was drawn every bench simulated its extraction,
so the patch changed nothing that ran, and its context no longer matched the schematic's single-finger units.
The patch now draws the six more VBN units and the LP switch beside XMBS1 and XMBS2 in the class-AB NMOS row,
adds them to the schematic alike, and rebuilds the layout (build = "make layout"), so LVS still matches.
With the patched layout extracted (and the bias block and output stage from their schematics), the supply bench
at tt in LP reads 80.93 uA against the 70 uA of supply_current_lp, and 66.83 uA without the patch.

Open snake rppd from Magic's generator
--------------------------------------

A test cell holding one snake rppd from the PDK's Magic generator extracted with both terminals on one net.
The generator leaves out the 0.13 um of poly between the last finger and its end contact (the first end has
it), and it also pops one box more than it pushes. The block script now paints that bridge as the
first end has it and pushes a spare box before it calls the generator.

Bent rppd longer than drawn
---------------------------

With 35 um fingers the four replica rppd extracted 1.3 % long (70.88 um for 70 um, 319.24 um for 315 um), past
the 1 % that LVS allows, because Magic counts each bend and end as a little more length (0.53 um to 0.88 um a
bend). The fingers are now that much shorter (34.53 um to 34.56 um, 17.04 um for the 70 um one), so the
extraction gives the schematic's lengths within 0.02 um and the schematic keeps its values.

Latch-up and implant rules on the 40 um bias fingers
----------------------------------------------------

With the bias units as single 40 um fingers (the VCN and VCP replicas 50 um and 80 um), the middle of a
finger lay more than 20 um from the row's tap lines, and the PDK's DRC reported LU.a on the PMOS row. Each of
these units now sits in its own generated guard ring. With only the top end of the gate contacted, the ring's
implant came within 0.22 um of the bare gate end (pSD.j), so these units are contacted at both ends. On the
1 um and 2 um fingers of the small devices, via columns at 90 % of the finger left 0.19 um of Metal2 to the
gate strip (M2.b); they now stop 0.6 um short of the finger.

Bias block over its device budget
---------------------------------

The extraction of rrbuf_bias has 58 devices against a budget of 55: 50 transistor fingers, four dummies and
four rppd. At the fixed unit sizes the bias units alone take 22 fingers, and every other device is already one
finger. One switch now shorts both LP parts of each replica leg (the LP rppd segment and the second triode
device), which saved two devices. The remaining three would need a bias function taken out (a pull-off, the
IBIAS shunt or the dummies), which was not done.

Fault patches on the input stage after the shared drawing procedures
--------------------------------------------------------------------

Moving the drawing procedures of layout/rrbuf_input.tcl into layout/draw.tcl shifted the script's lines and
replaced its trunk loop with trunk_positions, so the mirror_output and mirror_unit patches no longer applied,
and a fault whose patch does not apply reads as an error, not a catch. Both patches were made again from the
same edits on the new script. The GDS of rrbuf_input is unchanged by the move (an XOR of every layer before and
after is empty).

Top cell: straps of two blocks on one track
-------------------------------------------

With the output stage under the input stage, and both centred in their column, the input stage's trunks (on
half-micron positions) fell 0.5 um from the output stage's straps, which run up through the input stage to
their TopMetal1 lines. PDB's strap touched VDD's TopVia1 pad, LVS found PDB shorted to VDD and DRC found two
Metal5 spaces under 0.21 um. The input stage is now shifted 28.6 um to the right, so its trunks fall between
the output stage's straps at 6 um and 29 um from its centre, and layout/rrbuf.tcl stops with an error when
two straps of different nets come within 0.85 um where their spans meet, or when a strap or a line crosses a
block's Metal5 or TopMetal1. The first top cell, with the TopMetal1 lines in a channel above the blocks, was
0.151 mm2; the lines now cross the blocks, which makes it 0.113 mm2.

Planted fault pd_pulloff reached no deck
----------------------------------------

pd_pulloff deleted XMOFFP from spice/rrbuf_out.spice only, and once rrbuf_out was drawn every bench simulated
its extraction, so the patch changed nothing that ran; its context also no longer matched once the wire-load
capacitors were gone. The patch now ties the pull-off's drain to VDD in the drawing and in the schematic alike
(build = "make layout"), so LVS still matches and the extraction loses the pull-off. It is still not caught,
for the reason given under "Planted fault pd_pulloff not caught".

Outside-CI configurations left on the schematic blocks
------------------------------------------------------

benches/crossings.toml and benches/nqs.toml listed only rrbuf_input with its layout, so after the other three
blocks were drawn a first `make crossings` on this step's netlists simulated them as schematics while its
figures read as the drawn buffer's. Both files now list the four drawn blocks as signoff/rrbuf.toml does, a
test in tests/make.test compares their drawn cells with that file's, and the crossings and the NQS run were
made again.

NQS run without an operating point on the whole extraction
----------------------------------------------------------

`make nqs` on the whole extraction (commit a73142d, outside CI) found no operating point at its first common
mode: with rfmode=1 on the pair devices, gmin and source stepping both failed, ngspice fell back to a transient
operating point, and the bench stopped at its 30-minute limit with no figure. On the netlists of commit db7cb9e,
with only the input stage extracted, the same run had given its figures. It was not tried again with other
operating-point options, so the channel delay's effect on the drawn buffer's phase margin is not known.

Fault build failed when two drawings ran at once
------------------------------------------------

The CI run at c7de5ab ended SIGNOFF FAIL for rrbuf because the build of fault miller_size_model (`make layout`
in its copy) wrote no GDS for rrbuf_sum; signoff quoted the log's first error-like line, one of Magic's
harmless "writing out-of-date timestamp" messages, which hid the cause. The kit's KLayout PCell library writes
each module it preprocesses to a fixed name in the temporary folder (/tmp/bondpad_code_pre.py and twelve
more) and deletes it after the import. The four fault builds that run `make layout` start side by side, so one
rppd.py deleted another's modules and stopped with FileNotFoundError. Six rppd.py runs started at once here
failed three times with a shared /tmp and never with a folder each. layout/rrbuf_sum.tcl now runs rppd.py with
TMPDIR in the cell's own build folder, and a failed drawing prints its cell and the script's own error before
the log's end.

Model's kick recovery against the transistors
---------------------------------------------

The kick bench closes 10 pF precharged to the far rail onto OUT, with the follower at 0.3 V and at VDD - 0.3 V,
and the row model_kick holds the model's settling time to 1 mV within 20 % of the transistors'. Five output
stages were tried in the model, each against the transistors' kick in the model bench on the whole extraction
(commit 1cf0760 and the working copies before it; figures at tt unless a corner is named):

1. A delayed first-order loop around OUT, its corner and delay fitted to the magnitude and phase of the
   drains-to-OUT transimpedance at the UGF. Its corner came out at 15 MHz, too slow for the kick, and the
   kicks settled up to 47 % away from the transistors.
2. The pole and delay of the earlier model on the command, with OUT following at the pole's conductance, the
   class-AB square law past four quiescent currents, and the Miller capacitance taken as OUT's own
   capacitance. The kicks settle 22 % (tt), 24 % (ss_hot), 31 % (ff_cold), 37 % (ss_cold) and 42 % (ff_hot)
   early. This one is kept.
3. The same with OUT's own capacitance (1.2 pF) and conductance (2.6 mS) from the output impedance (1 A into
   OUT alone, a new run in model/miller.sp). Up to 46 % early.
4. A delayed loop around OUT at the measured 36 MHz pole, with its delay fitted to the transimpedance's phase.
   Such a loop lags at most asin(f / pole), 7 degrees at tt, against about 25 degrees measured, so the fit has
   no solution.
5. The output stage from the output impedance alone: conductance at 1 MHz, own capacitance at 1 GHz and a gate
   pole from the peak of |Z| near 30 MHz, with the rest of the transimpedance's phase as a delay on the
   command. Kicks at mid-supply settle within 4 % of the transistors at tt (10 % at ff_hot, 20 % at ss_hot,
   38 % to 39 % at ss_cold and ff_cold), but near the rails 41 % to 56 % early, and the UGF error grew to
   7.9 % at ss_cold (5.7 % with attempt 2).

Probing the transistors near the rails shows why they settle later there. The kick moves the folding nodes
through the Miller capacitors: at VDD - 0.3 V, DP2 falls from 0.49 V to -0.07 V within 1 ns and overshoots to
1.02 V at 15 ns, and at 0.3 V DP2 rises from 0.46 V to 1.42 V. The bottom cascodes and mirror leave their
operating point, the charge that the folding node holds reaches the gate node late, and the loop's second lobe
grows (52 mV at 50 ns after the kick at 0.3 V, against 13 mV in attempt 5). None of the model's block benches sees the folding nodes
leave their operating point, so model_kick stands in signoff/pending with its figures. The model bench prints
the kicks at mid-supply beside it (kick_middle_err_pct), where attempt 2 settles 13 % to 44 % late.
