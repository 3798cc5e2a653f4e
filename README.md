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
                ^                     [ control      ] CMP=DN2   [ Miller     ]
                |                           ^          CMN=DP2   [ caps       ]
   VBN VBP VSWN VSWP          VBN VBP VCN VCP PD PDB               ^ PD PDB
                |                           |                      |
          [ rrbuf_bias: reference, source, cascode and switch voltages, PD inverter ]
                ^ IBIAS   ^ PD
```

| Pin | Direction | Function |
| --- | --- | --- |
| INP | input | non-inverting input, VSS to VDD |
| INN | input | inverting input, tied to OUT as a buffer |
| OUT | output | into 10 pF in parallel with 10 kOhm to VDD/2 |
| PD | input | power-down, asserted high |
| IBIAS | input | 5 uA bias current into the IP, shunted to VSS in power-down |
| VDD, VSS | supply | 2.5 V to 3.6 V |

## Results

The input stage is drawn (layout/rrbuf_input.tcl, 61.5 um x 179.8 um, plotted in doc/layout.png) and is clean
in the PDK's DRC and LVS. A real-number model (model/rrbuf.sv) stands in for the buffer in chip simulations.
The figures below come from the run `signoff run signoff/rrbuf.toml` in CI (`.ci/run` in a fresh clone at
commit 822c0dc). It simulates the extracted input stage (wiring capacitance, 803 fF in all) with the schematic
bias block, summing stage and output stage, at the five corners tt (3.0 V, 27 C), ss_cold (2.5 V, -40 C),
ss_hot (2.5 V, 85 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 85 C), and runs the model with parameters from
block runs of the same corner. That run ended SIGNOFF PASS, and signoff/pending is empty.
`signoff run signoff/rrbuf_input.toml`, the input stage's own sign-off (DRC, LVS, extraction, the gm bench and
our own rule script), ended SIGNOFF PASS in the same CI run.

| Row | Limit | Worst | Corner | Status |
| --- | --- | --- | --- | --- |
| ugf_ratio (UGF max/min, VCM from VSS to VDD) | at most 1.5 | 1.302 | ss_hot | met |
| ugf_min | at least 3 MHz | 3.59 MHz | ss_hot | met |
| phase_margin (follower, input 0.15 V to VDD - 0.15 V) | at least 55 deg | 68.2 deg | ff_cold | met |
| dc_gain (mid common mode, 1 Hz) | at least 80 dB | 92.0 dB | ff_hot | met |
| swing_high | at most 150 mV | 32.7 mV | ss_hot | met |
| swing_low | at most 150 mV | 12.1 mV | ss_hot | met |
| offset_sigma (30 fixed-seed samples) | at most 3 mV | 1.17 mV | tt | met |
| supply_current | at most 350 uA | 243 uA | tt | met |
| buffer_typical (step settling to 1 mV) | at most 2 us | 0.623 us | tt | met |
| buffer (step settling to 1 mV) | at most 2 us | 0.646 us | ff_hot | met |
| startup (wake-up) | at most 10 us | 3.18 us | ss_hot | met |
| model_ugf (model against transistors) | at most 10 % | 4.50 % | ss_cold | met |
| noise_1k (stretch) | at most 60 nV/rtHz | 120.8 nV/rtHz | ff_hot | missed, gates nothing |
| thd (stretch, on the model) | at most -60 dB | -79.8 dB | ss_cold | met |
| offset_step (stretch, project row, the offset's change across the handover) | within 0.15 mV | -0.362 mV | ss_cold | missed, gates nothing |
| offset_step_sigma (project row, the same over 30 fixed-seed samples) | at most 1.5 mV | 1.17 mV | tt | met |
| istage_current (project row) | at most 55 uA | 53.1 uA | ff_cold | met |
| pd_current (project row) | at most 1 uA | 0.012 uA | ss_hot | met |
| dc_gain_low_supply (project row, every corner at 2.5 V) | at least 80 dB | 87.0 dB | ff_hot | met |
| model_ugf_min (project row, the model's own least UGF) | at least 3 MHz | 3.63 MHz | ss_hot | met |
| pair_ft_ratio (project row, least pair fT over the largest UGF) | at least 3 | 3.14 | ff_cold | met |
| mirror_pole_ratio (project row, bottom mirror's pole over the largest UGF) | at least 2.7 | 2.82 | ff_cold | met |
| gm_ratio (input stage alone, gm bench) | at most 1.5 | 1.271 | ss_hot | met |
| latchup_tie_distance (project row, LU.b by our own script) | at most 20 um | 14.3 um | | met |
| wide_metal_spacing (project row, by our own script) | 0 | 0 | | met |

The quiet redesign took the pairs to their fT limit, degenerated the summing stage far more heavily and drew
the core again. At tt the UGF runs from 4.24 to 5.26 MHz over the common mode (ratio 1.24), the phase margin is
70.6 degrees, a0 is 96.6 dB, the supply current 243 uA, and a 2.6 V step settles to 1 mV in 0.62 us. The
wake-up takes 2.9 us, the input stage draws at most 51.2 uA, and the input noise is 103.5 nV/rtHz at 1 kHz,
against 161 for the first cut (CI run at 7964cbf). The noise row stays missed: the pairs at their fT limit and
the summing stage's thermal noise under its binding drops put this stage's floor at 64.7 nV/rtHz at tt, and the
bottom mirror's flicker noise, which its pole rule leaves, adds the rest (datasheet, Noise; doc/failures.rst
has the three attempts). The model's UGF is within 1.76 % of the transistors' over the sweep at tt (4.50 % at
worst), and its THD as a 1 kHz follower is -90.5 dB.

The supply bench splits the current by block: at tt the bias block takes 26.0 uA, the input stage 10.5 uA at
mid-supply, the top sources and their replica 112.7 uA, the class-AB stacks 20.6 uA and the output pair
73.1 uA, whose least over the common mode is 60.5 uA (ss_cold). The offset bench prints the offset's change
across the handover between the pairs, which sets the distortion: -0.141 mV at tt and -0.362 mV at ss_cold,
where the bottom mirror leaves saturation with the P pair alone. Three attempts to shrink it broke other rows,
and one of them showed that at ff_cold the open-loop gain at 1 Hz is inverted with the common mode above about
2.45 V. The openloop bench now reads a0 with its sign and counts those common modes. Its sigma over 30 samples,
1.17 mV, sets a chip's THD near -82 dB on the model. The datasheet has the traces of the wake-up time (the top
sources' gate line VBS), of the two UGF readings (the output device in triode at the ends of the follower's
range) and of the 3.66 V reading (VGP - VGN at the PD edge), and the open faults.

The planted faults are caught: miller_size (least UGF 1.84 MHz on the transistors and 1.86 MHz on the model, at
ss_hot), pd_ignored (204 uA to 215 uA in power-down) and, on the drawn core, mirror_output (gm ratio 2.29 to
2.47) and mirror_unit (LVS). Outside CI, on the same netlists (commit db7cb9e), the four range crossings met
every limit, 300 offset samples gave a sigma of 1.05 mV, and the loop gain with the kit's NQS card on the pairs
gave 68.35 degrees at ff_cold. CI takes 8 min 21 s on 8 cores and 43.4 CPU-minutes (doc/design_review.rst has
the split by bench). The datasheet (doc/datasheet.rst) has every corner, the supply by block, the offset across
the handover, the noise breakdown and floor, both UGF readings, the model and its use in a chip simulation, and
the layout.

## Use

```
make             # the drawn core (as make layout), then the step and openloop benches at tt
make layout      # build/gds/rrbuf_input.gds from layout/rrbuf_input.tcl (Magic)
make test        # the list of open items, then layout, signoff run on every configuration in signoff/,
                 # the model's testbench and the tests, side by side
make crossings   # one-off runs at the range crossings, outside CI
make nqs         # loopgain bench at ff_cold with the NQS card on the input pairs, outside CI (build/nqs.log)
make mismatch    # 300-sample offset run, outside CI
make model       # the model's self-checking testbench (Icarus) and its lint (Verilator)
make model-parameters  # build/model/rrbuf_CORNER.par for chip simulations, one per corner
make plots       # the datasheet's PNG curves from the last signoff run, and doc/layout.png (needs gnuplot,
                 # Debian package gnuplot-nox, which CI does not use)
make cpu         # minutes per configuration and bench of the last make test, from its run folders
```

rrbuf has no logic: PD is a static pin, so there is no synthesised block and no OpenROAD flow.

`signoff` is a required tool. It runs the benches at every corner and judges each figure against the locked
limits in signoff/rrbuf.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in signoff/pending, which `make test` prints. The tools come
with the machine image: ngspice 45, Magic 8.3 with the IHP SG13G2 kit under PDK_ROOT, Tcl 8.6 with tcllib
(tcltest), Icarus Verilog 13, Verilator 5 and signoff. `.ci/run` checks them, installs the Debian packages tcl,
tcllib and make where they are missing (and iverilog and verilator, should the image lack them), and runs
`make test`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| spice | rrbuf.spice (top) and one file per leaf cell |
| layout | rrbuf_input.tcl (the drawn core) and rules.tcl (our own LU.b and wide-metal check) |
| benches | one ngspice deck per bench, its Tcl post script, the bench copies of the top cell (gm.inc with two extra input stages, blocks.inc with a supply per block, split.inc and sense.inc), the measurement library measure.tcl, the netlist reader netlist.tcl (device groups by connectivity), and the command benches model.tcl and nqs.tcl, which share deck.tcl |
| model | the real-number model rrbuf.sv, its testbenches, the model bench's block decks, and the Tcl that makes its parameters and compares it |
| signoff | the sign-off configurations (rrbuf and the drawn rrbuf_input), the locked limits copies, and pending |
| tests | tcltest suites, stand-in decks in tests/cases, planted faults in tests/faults |
| doc | datasheet, design review table, design failures, plots and their generators, and cpu.tcl, which reads CI's CPU table from the run folders |
