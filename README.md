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
   VBN VBP VSWN VSWP              VBN VBP VCN VCP                  ^ PD PDB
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

The figures below come from the schematic (the four leaf cells of spice/ with estimated wire loads, no layout
extracted), from the run `signoff run signoff/rrbuf.toml` of this revision at the five corners tt (3.0 V,
27 C), ss_cold (2.5 V, -40 C), ss_hot (2.5 V, 85 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 85 C). That run
ended SIGNOFF OPEN, with only the model row open.

| Row | Limit | Worst | Corner | Status |
| --- | --- | --- | --- | --- |
| ugf_ratio (UGF max/min, VCM from VSS to VDD) | at most 1.5 | 1.280 | ff_hot | met |
| ugf_min | at least 3 MHz | 3.66 MHz | ss_hot | met |
| phase_margin (follower, input 0.15 V to VDD - 0.15 V) | at least 55 deg | 66.0 deg | ff_cold | met |
| dc_gain (mid common mode, 1 Hz) | at least 80 dB | 85.2 dB | ff_hot | met |
| swing_high | at most 150 mV | 16.1 mV | ss_hot | met |
| swing_low | at most 150 mV | 16.8 mV | ss_hot | met |
| offset_sigma (30 fixed-seed samples) | at most 3 mV | 1.63 mV | tt | met |
| supply_current | at most 350 uA | 195 uA | tt | met |
| buffer_typical (step settling to 1 mV) | at most 2 us | 0.497 us | tt | met |
| buffer (step settling to 1 mV) | at most 2 us | 0.631 us | ff_cold | met |
| startup (wake-up) | at most 10 us | 1.62 us | ss_cold | met |
| model_ugf | at most 10 % | not measured | | pending, the model is not built |
| noise_1k (stretch) | at most 60 nV/rtHz | 183 nV/rtHz | ff_hot | missed, gates nothing |
| thd (stretch, on the model) | at most -60 dB | not measured | | the model is not built |
| istage_current (project row) | at most 55 uA | 54.1 uA | ff_cold | met |
| pd_current (project row) | at most 1 uA | 0.009 uA | ss_hot | met |
| dc_gain_low_supply (project row, every corner at 2.5 V) | at least 80 dB | 81.8 dB | ff_hot | met |

At tt the UGF runs from 4.21 MHz to 5.30 MHz over the common mode (ratio 1.26, plotted in doc/ugf_vcm.png),
the least phase margin over the follower's range is 68.3 degrees, a0 is 93.0 dB, the output comes within
12.4 mV of VDD and 12.8 mV of VSS, the supply current is 195 uA, a 2.6 V step settles to 1 mV in 0.50 us
(doc/step.png), the buffer wakes in 1.58 us, the input stage draws at most 52.3 uA, the offset sigma of the
30 samples is 1.63 mV, and the input noise is 161 nV/rtHz at 1 kHz. The datasheet (doc/datasheet.rst) has
every corner.

## Use

```
make             # step and openloop benches at tt
make test        # signoff run on every configuration in signoff/, the list of open items, the tests
make crossings   # one-off runs at the range crossings, outside CI
make mismatch    # 300-sample offset run, outside CI
make plots       # doc/ugf_vcm.png and doc/step.png (needs gnuplot)
```

`signoff` is a required tool. It runs the benches at every corner and judges each figure against the locked
limits in signoff/rrbuf.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in signoff/pending, which `make test` prints. The tools come
with the machine image: ngspice 45, the IHP SG13G2 kit under PDK_ROOT, Tcl 8.6 with tcllib (tcltest), and
signoff. `.ci/run` checks them, installs the Debian packages tcl, tcllib and make where they are missing, and
runs `make test`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| spice | rrbuf.spice (top) and one file per leaf cell |
| benches | one ngspice deck per bench, its Tcl post script, and the measurement library measure.tcl |
| signoff | the sign-off configuration, the locked limits copy, and pending |
| tests | tcltest suites, stand-in decks in tests/cases, planted faults in tests/faults |
| doc | datasheet, design review table, design failures |
