# rrbuf

rrbuf is a rail-to-rail input and output unity-gain buffer on IHP SG13G2. It drives the 10 pF sampling
capacitor of an ADC (10 pF in parallel with 10 kOhm to mid-supply) on a wearable biosignal chip, from the
regulated 2.5 V to 3.6 V rail, over -40 C to 85 C, with sg13_hv devices only. Its input stage keeps the
unity-gain frequency within a factor of 1.5 from VSS to VDD with the three-times current mirror technique: a
current switch on each pair's tail hands that tail through a gain-of-three mirror to the other pair, so the
pair that is left runs at four times its mid-range current and the sum sqrt(Ip) + sqrt(In) stays near
2 sqrt(Iref).

```
  INP INN                    DN1 DN2                      VGP
 ---->-->-[ rrbuf_input ]---------->--[ rrbuf_sum   ]--------->--[ rrbuf_out ]---> OUT
          [ N and P pairs ]  DP1 DP2  [ folded       ]   VGN     [ class-AB   ]
          [ switches      ]---------->[ cascode and  ]--------->-[ common     ]
          [ 1:3 mirrors   ]           [ class-AB     ]<---------[ source and ]
          [    drawn      ]           [ control      ] CMP=DN2   [ Miller     ]
                ^                     [    drawn     ] CMN=DP2   [ caps drawn ]
                |                           ^                      ^ PD PDB
   VBN VBP VSWN VSWP      VBN VBP VCN VCP PD PDB LP LPB            |
                |                           |                      |
          [ rrbuf_bias, drawn: reference, source, cascode and switch voltages, PD and LP inverters ]
                ^ IBIAS   ^ PD   ^ LP
          every block drawn; the top cell rrbuf places them and joins them (layout/rrbuf.tcl)
```
| Pin | Direction | Function |
| --- | --- | --- |
| INP | input | non-inverting input, VSS to VDD |
| INN | input | inverting input, tied to OUT as a buffer |
| OUT | output | into 10 pF in parallel with 10 kOhm to VDD/2 |
| PD | input | power-down, asserted high |
| LP | input | low-power mode, asserted high: every unit current at a quarter |
| IBIAS | input | 5 uA bias current into the IP, shunted to VSS in power-down |
| VDD, VSS | supply | 2.5 V to 3.6 V |

## Results

Every block is drawn in Magic from the PDK's generators (layout/rrbuf_bias.tcl, rrbuf_input.tcl, rrbuf_sum.tcl,
rrbuf_out.tcl), and the top cell rrbuf (layout/rrbuf.tcl) places them and joins them with Metal5 and TopMetal1
straps: a hard macro of 421.4 um x 267.9 um (0.113 mm2), with its pins on TopMetal1 at the left edge and a LEF
abstract in build/lef/rrbuf.lef (plotted in doc/rrbuf_layout.png). The figures below come from `.ci/run` in a
fresh clone at commit 1e97caf (the runs at ecb3263 and a73142d gave the same figures on the same netlists, but
for the LP wake-up, run at ss_hot at ecb3263, and the model rows that came after them),
where `signoff run signoff/rrbuf.toml` simulates the whole extraction (319
devices and 6.3 pF of wiring capacitance) at the five corners tt (3.0 V, 27 C), ss_cold (2.5 V, -40 C), ss_hot
(2.5 V, 85 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 85 C), and runs the real-number model (model/rrbuf.sv)
with parameters from block runs of the same corner. That run ended SIGNOFF OPEN: every row is met but
model_kick, the model's settling after a sampling kick, and the planted fault pd_pulloff is not caught. Both
stand in signoff/pending (see below). The
five configurations of the drawn cells (signoff/rrbuf_bias.toml, rrbuf_input.toml, rrbuf_sum.toml,
rrbuf_out.toml and rrbuf_macro.toml for the top cell) ended SIGNOFF PASS in the same run: DRC in the PDK's deck,
LVS, extraction, our own rule script, each block's own row, the top cell's LEF and its phase margin on the whole
extraction, and a planted layout fault in each that fails LVS.

| Row | Limit | Full power, worst | LP, worst | Status |
| --- | --- | --- | --- | --- |
| ugf_ratio (UGF max/min, VCM from VSS to VDD) | at most 1.5 | 1.310 (ss_cold) | 1.341 (ff_hot) | met |
| ugf_min | at least 3 MHz (LP: 0.75 MHz) | 3.44 MHz (ss_hot) | 1.21 MHz (ss_hot) | met |
| phase_margin (follower, input 0.15 V to VDD - 0.15 V) | at least 55 deg | 62.3 deg (ff_cold) | 66.8 deg (ff_cold) | met |
| dc_gain (mid common mode, 1 Hz) | at least 80 dB | 82.9 dB (ff_hot) | 89.9 dB (ff_hot) | met |
| swing_high | at most 150 mV | 32.4 mV (ss_hot) | 31.8 mV (ss_hot) | met |
| swing_low | at most 150 mV | 12.2 mV (ss_hot) | 11.8 mV (ss_hot) | met |
| offset_sigma (30 fixed-seed samples, tt) | at most 3 mV | 0.90 mV | 0.71 mV | met |
| supply_current (tt) | at most 350 uA (LP: 70 uA) | 248.4 uA | 67.4 uA | met |
| buffer (step settling to 1 mV; buffer_typical at tt) | at most 2 us (LP: 8 us) | 0.685 us (ff_hot) | 2.23 us (ff_hot) | met |
| startup (wake-up) | at most 10 us | 3.30 us (ss_cold) | 6.68 us (ff_hot) | met |
| model_ugf (model against transistors; LP at ss_cold) | at most 10 % | 5.68 % (ss_cold) | 9.60 % (ss_cold) | met |
| model_kick (model's settling after a sampling kick near the rails, against transistors) | at most 20 % | 42.4 % (ff_hot) | | missed, pending |
| noise_1k (stretch) | at most 60 nV/rtHz | 121.1 nV/rtHz (ff_hot) | | missed, gates nothing |
| thd (stretch, on the model) | at most -60 dB | -79.0 dB (ss_cold) | | met |
| offset_step (stretch, the offset's change across the handover) | within 0.15 mV | -0.401 mV (ss_cold) | | missed, gates nothing |
| offset_step_sigma (30 fixed-seed samples) | at most 1.5 mV | 1.22 mV | | met |
| istage_current | at most 55 uA | 53.1 uA (ff_cold) | | met |
| pd_current | at most 1 uA | 0.013 uA (ss_hot) | | met |
| dc_gain_low_supply (every corner at 2.5 V) | at least 80 dB | 85.0 dB (ff_hot) | | met |
| model_ugf_min (the model's own least UGF; LP at ss_hot) | at least 3 MHz (LP: 0.75 MHz) | 3.51 MHz (ss_hot) | 1.215 MHz (ss_hot) | met |
| pair_ft_ratio (least pair fT over the largest UGF) | at least 3 | 3.20 (ff_cold) | | met |
| mirror_pole_ratio (bottom mirror's pole over the largest UGF) | at least 2.7 | 2.83 (ff_cold) | | met |
| mode_change (LP raised and lowered, three inputs) | at most 10 us | | 3.23 us (ss_hot) | met |
| pd_leakage_out (OUT forced VSS to VDD in power-down) | at most 10 nA | 0.49 nA (ff_hot) | | met |
| pd_leakage_in (INP and INN in power-down) | at most 1 nA | 0.65 nA (ff_hot) | | met |
| handover (shared node within 1 mV of the new input) | at most 10 us | 3.30 us (ss_cold) | | met |
| handover_nodes (DN1, DN2, DP1, DP2, TN, TP beyond a rail) | at most 0.1 V | 0.094 V (ss_hot) | | met |
| handover_stage, handover_asleep (no latched buffer) | 55 uA, 1 uA | 52.9 uA, 0.023 uA | | met |
| phase_margin_shared (sleeping buffer on OUT, ff_cold) | at least 55 deg | 60.2 deg | | met |
| phase_margin_macro (top cell alone, signoff/rrbuf_macro.toml) | at least 55 deg | 61.8 deg (ff_cold) | | met |
| gm_ratio (input stage alone, gm bench) | at most 1.5 | 1.269 (ss_hot) | | met |
| bias_unit_error (bias block alone) | at most 10 % | 7.81 % (ff_cold) | | met |
| sum_gain (summing stage alone, into the output gates) | at least 10 MOhm (LP: 65 MOhm) | 13.1 MOhm (ff_hot) | 156 MOhm (ff_hot) | met |
| out_quiescent (output stage alone) | 40 uA to 175 uA (LP: 10 uA to 21.9 uA) | 71.9 uA to 78.7 uA | 17.9 uA to 21.5 uA | met |
| latchup_tie_distance (LU.b by our own script, every drawn cell) | at most 20 um | 16.9 um (rrbuf_sum, rrbuf) | | met |
| wide_metal_spacing (by our own script, every drawn cell) | 0 | 0 | | met |

model_kick, offset_step, offset_step_sigma, istage_current and the rows below it are the project's own. The LP column's
limits are those of the project's LP rows (ugf_ratio_lp, ugf_min_lp, phase_margin_lp, dc_gain_lp, swing_high_lp,
swing_low_lp, offset_sigma_lp, supply_current_lp, buffer_lp, startup_lp, model_ugf_lp, model_ugf_min_lp). CI
runs the LP openloop rows at ss_hot and ff_hot, the LP phase margin at ff_cold, the LP wake-up at ff_hot, the
mode change at ss_hot and the LP model at ss_cold and ss_hot, where each binds (the LP model's five corners were
run outside CI at 1cf0760). For the others `make lp-corners`, run outside CI on the whole extraction at ecb3263, ran them at all five corners. It
moved the LP wake-up's binding corner from ss_hot to ff_hot (6.68 us against 5.84 us), and the row followed.

LP switches three more reference units in beside the reference diode, so every unit current falls to a quarter,
while the VBP leg keeps its 5 uA for the wake-up. The degeneration resistors gain LP segments so that their drops
stay as at full power, and the cascode bias legs' triode devices are twice as long in LP. Gate capacitors of
0.49 pF on VGP and VGN keep the cascoded Miller loops from ringing in LP; they cost 4.6 degrees of full-power
phase margin at ff_cold. A cascode on the class-AB NMOS takes the avalanche current that had inverted the
open-loop gain at low frequency at the fast corners. In power-down the folding nodes are held at the rails, the
bias lines' pull-offs are slow and a clamp holds the P pairs' common source, so two buffers can share one
sampling capacitor (datasheet, Low-power mode, Power-down and Shared node; doc/failures.rst has each attempt).

The planted faults miller_size (least UGF 1.80 MHz on the transistors and 1.81 MHz on the model, at ss_hot),
pd_ignored (OUT forced in power-down draws 52 uA to 59 uA), lp_summing (81.5 uA in LP at tt), mirror_output (gm
ratio 2.29 to 2.47) and the layout faults mirror_unit, bias_gate, sum_source, miller_plate and out_strap (each
fails LVS) are caught. Every circuit fault in a drawn block patches the drawing and the schematic alike and
rebuilds the layout. pd_pulloff, which takes the pull-off off the output PMOS's gate, is not caught: at the PD edge
the top cascode carries VGP to VDD from the held folding node, so OUT leaks about as in the design (0.71 nA against
0.49 nA at ff_hot). It stands in signoff/pending, and the design was not weakened to catch it. Since the gate
capacitors came in, the follower loop's own UGF at the ends of its range reads 2.60 MHz at ss_hot, and lower at
ss, 3.6 V and 85 C; no row holds that reading (doc/design_review.rst, finding 29). The model settles a sampling
kick near the rails 22 % to 42 % earlier than the transistors, where model_kick allows 20 %: the kick drives the
folding nodes out of their operating point through the Miller capacitors, which none of the model's block benches
sees. Five output stages were tried (doc/failures.rst), and the row stands in signoff/pending. CI takes 29 min 38 s
on 8 cores and 133.7 CPU-minutes (doc/design_review.rst has the split by bench). The datasheet (doc/datasheet.rst)
has every corner in both modes, the layout with its blocks, pins and LEF, every row on the schematics against the
whole extraction, the supply by block, the shared node, the offset across the handover, the noise breakdown and
floor, both UGF readings, and the model and its use in a chip simulation.

## Use

```
make             # every block and the top cell drawn (as make layout), then the step and openloop benches at tt
make layout      # build/gds/*.gds from layout/*.tcl (Magic) and the top cell's LEF, build/lef/rrbuf.lef
make test        # the list of open items, then layout, signoff run on every configuration in signoff/,
                 # the model's testbench and the tests, side by side
make crossings   # one-off runs at the range crossings, outside CI
make lp-corners  # the LP rows that CI runs where they bind, at all five corners, outside CI
make compare-tt  # every bench at tt on the schematics and on the drawn blocks' extractions, outside CI
make nqs         # loopgain bench at ff_cold with the NQS card on the input pairs, outside CI (build/nqs.log)
make mismatch    # 300-sample offset run, outside CI
make model       # the model's self-checking testbench (Icarus) and its lint (Verilator)
make model-parameters  # build/model/rrbuf_CORNER.par and rrbuf_CORNER_lp.par for chip simulations, one per corner
                       # and mode (about 35 minutes)
make plots       # the datasheet's PNG curves from the last signoff run, and the two layout PNGs (needs gnuplot,
                 # Debian package gnuplot-nox, which CI does not use)
make cpu         # minutes per configuration and bench of the last make test, from its run folders
make symbol      # the xschem symbol in a one-instance schematic, netlisted into build/xschem/ and checked
```

rrbuf has no logic: PD and LP are static pins, so there is no synthesised block and no OpenROAD flow.

`signoff` is a required tool. It runs the benches at every corner and judges each figure against the locked
limits in signoff/rrbuf.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in signoff/pending, which `make test` prints. The tools come
with the machine image: ngspice 45, Magic 8.3 with the IHP SG13G2 kit under PDK_ROOT, Tcl 8.6 with tcllib
(tcltest), Icarus Verilog 13, Verilator 5, xschem 3.4.7 and signoff. `.ci/run` checks them, installs the Debian packages tcl,
tcllib and make where they are missing (and iverilog and verilator, should the image lack them), and runs
`make test`.

## Views

A chip team places rrbuf as a hard macro. These are its views and what makes each one:

| View | File | Made by |
| --- | --- | --- |
| layout | build/gds/rrbuf.gds, with the four blocks' GDS | `make layout` (Magic, layout/*.tcl) |
| abstract | build/lef/rrbuf.lef | `make layout` (Magic's `lef write -hide`), checked by signoff/rrbuf_macro.toml |
| netlist | spice/rrbuf.spice and the four block files | hand-written |
| extracted netlist | build/extracted/rrbuf.spice | `signoff extract signoff/rrbuf_macro.toml rrbuf` (capacitance only) |
| symbol | xschem/rrbuf.sym | hand-drawn; `make symbol` netlists and checks it |
| model | model/rrbuf.sv | hand-written; `make model` runs its testbench and lint |
| model parameters | build/model/rrbuf_CORNER.par, rrbuf_CORNER_lp.par | `make model-parameters` |
| datasheet | doc/datasheet.rst | hand-written from the runs it names |

The model (real-number SystemVerilog) covers the UGF over the common mode, slew, swing, offset, a finite DC
gain, seeded input noise, LP through a second parameter file, power-down through a drive-enable output
(OUT_EN), and the ADC's sampling capacitor through SAMPLE_F and SAMPLE_V, which it shares charge with and
recovers from. The datasheet's section "Using rrbuf in a chip" gives its parameters, an instance, and how far
its kick recovery agrees with the transistors.

## Placing rrbuf in an xschem schematic

The symbol xschem/rrbuf.sym places the macro in a chip's xschem schematics. It is drawn like the kit's own
subcircuit symbols (`type=subcircuit`, `format="@name @pinlist @symname"`, `template="name=x1"`), so every
instance is netlisted as one line that names the subcircuit rrbuf of spice/rrbuf.spice, with its nets in the
order of that file's .subckt line. xschem finds the symbol once the folder xschem/ of this repository is on
its search path, for example with a line in the chip's xschemrc after the kit's settings:

```
append XSCHEM_LIBRARY_PATH :/path/to/rrbuf/xschem
```

| Order | Pin | Direction | Function |
| --- | --- | --- | --- |
| 1 | INP | in | non-inverting input, VSS to VDD |
| 2 | INN | in | inverting input, tied to OUT as a buffer |
| 3 | OUT | out | output into 10 pF in parallel with 10 kOhm to VDD/2 |
| 4 | PD | in | power-down, asserted high |
| 5 | LP | in | low-power mode, asserted high |
| 6 | IBIAS | in | 5 uA bias current into the IP, shunted to VSS in power-down |
| 7, 8 | VDD, VSS | inout | supplies, 2.5 V to 3.6 V |

The symbol has no schematic behind it and carries `default_schematic=ignore`, so xschem writes no empty
.subckt rrbuf that would stand in for the real one. The chip's deck must include spice/rrbuf.spice and the four
block files beside it (rrbuf_bias.spice, rrbuf_input.spice, rrbuf_sum.spice and rrbuf_out.spice).

`make symbol` shows the flow on a schematic with one instance and a port label on every pin
(build/xschem/rrbuf_instance.sch). It prints the xschem command it runs, netlists the schematic into
build/xschem/ and checks the instance line against the .subckt line:

```
x1 chip_inp chip_inn chip_out chip_pd chip_lp chip_ibias chip_vdd chip_vss rrbuf
```

The command sets PDK=ihp-sg13g2, because the kit's xschemrc sources files under $PDK_ROOT/$PDK and stops
halfway when PDK names another kit. It also gives xschem a HOME of its own with a .xschem folder and keeps
undo in memory, since batch runs without a .xschem folder can end with no netlist, and runs that start in the
same second can cut each other's netlists short. tests/symbol.test netlists with the same procedures from
xschem/netlist.tcl, on the symbol and on copies of it with two pins swapped, which must fail.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| spice | rrbuf.spice (top) and one file per leaf cell |
| layout | one script per drawn block (rrbuf_bias.tcl, rrbuf_input.tcl, rrbuf_sum.tcl, rrbuf_out.tcl), the top cell rrbuf.tcl, the drawing procedures they share (draw.tcl), rppd.py (the bent rppd of the summing stage from the PDK's KLayout PCell), extblock.py (EXTBlock on Magic's rppd) and rules.py (our own LU.b and wide-metal check on KLayout's engine) |
| benches | one ngspice deck per bench, its Tcl post script, the bench copies of the top cell (gm.inc with two extra input stages, blocks.inc with a supply per block, split.inc and sense.inc), the measurement library measure.tcl, the netlist reader netlist.tcl (device groups by connectivity), and the command benches model.tcl and nqs.tcl, which share deck.tcl |
| model | the real-number model rrbuf.sv, its testbenches, the model bench's block decks, and the Tcl that makes its parameters and compares it |
| signoff | the sign-off configurations (rrbuf with every locked row, one per drawn block, and rrbuf_macro for the top cell), the locked limits copies, and pending |
| tests | tcltest suites, stand-in decks in tests/cases, planted faults in tests/faults |
| xschem | rrbuf.sym, the symbol for chip schematics, and netlist.tcl, which netlists it in a one-instance schematic and checks its pin order against spice/rrbuf.spice |
| doc | datasheet, design review table, design failures, plots and their generators, and cpu.tcl, which reads CI's CPU table from the run folders |
