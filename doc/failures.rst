Design failures
===============

Each entry is a failure that a bench or a run showed on the way to the first cut, with its cause and the fix
that went in. Figures are from the schematic.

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
