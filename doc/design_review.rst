Design review
=============

The plan was reviewed before design work. The review read the plan and worked its concrete cases through it
step by step. Nothing was simulated in that review, so its numbers were estimates until a bench confirmed them.
Findings 1 to 13 come from that review, findings 14 and 15 from a second reading of the plan, finding 16 from a
reading of the first cut's benches, and findings 17 and 18 from the noise attempts (doc/failures.rst). The table
keeps each finding's failing case, its severity, what was done, and the bench, test or run that covers it. "Run"
means the bench ran at all five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) in `signoff run
signoff/rrbuf.toml`, with the drawn input stage extracted and the other three blocks as schematic, unless the row
says otherwise. Figures quoted in a row come from that run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 30 34

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - tt, VCM 1.5 V: a gain read as OUT/INP through a 1 mHz servo reads 60 dB for a 90 dB amplifier
     - fatal (false fail)
     - a0 is read as v(OUT)/(v(INP) - v(INN)) at 1 Hz with the servo corner at 1e-7 Hz, and every vector is
       written and destroyed per step. The servo's low-pass is an LC pair rather than RC so that ngspice finds
       the operating point (see doc/failures.rst)
     - openloop bench, run. Stand-in test in tests/benches.test: a 10000 gain reads 80.0 dB through the
       bench (pass)
   * - 2
     - ss_cold supply ramp: the two 1:3 mirrors run away through the switches and latch
     - serious
     - switch beta half a pair device's. Project row istage_current holds the stage at 55 uA or less, DC and
       slow transient sweeps up and down. Worst 54.1 uA (ff_cold), and the transient sweeps up and down
       peak no higher than the DC sweep
     - istage bench with the row istage_current, run. startup bench requires the stage below 55 uA, run
   * - 3
     - ss_cold, 2.5 V: body effect closes the switch window, gm rises 1.7 times
     - serious
     - P-pair n-wells on their common source, stack redone with body effect. The window still closes at ss
       (finding 15), and the UGF ratio holds at 1.22 (ss_cold) and 1.23 (ss_hot)
     - openloop (ugf_ratio) and istage at ss_cold, run
   * - 4
     - a 1 % switch leak in the window hides in the total supply current
     - serious
     - the input stage has its own supply and ground sources in the istage bench, 10 mV steps
     - istage bench, run
   * - 5
     - tt follower step: a 30 uA summing source starves the output cascode, DN2 drops
     - serious
     - summing sources of 50 uA per side. step prints dn2_min_v and dp2_max_v, and steps 0.3 V near each rail
     - step bench, run. Settling meets the row at every corner (0.63 us at worst). The Miller nodes still
       swing while slewing: DN2 falls to 1.87 V and DP2 rises to 1.63 V at ff_cold (3.6 V)
   * - 6
     - ff_cold, 3.6 V: phase-margin lags summed one pole at a time leave 47 degrees
     - serious
     - UGF aimed at 4.5 MHz at tt, output pole from an output pair at about 40 uA, whole loop simulated
     - loopgain bench (pm_min_deg, gain_margin_db), run. Least phase margin 66.2 degrees and least gain
       margin 10.4 dB (ff_cold)
   * - 7
     - tt, 30 seeds: the summing stage's mismatch puts the sample sigma above 3 mV one time in ten
     - serious
     - rppd degeneration of the top sources and bottom mirror, large pair areas
     - offset row, 30 samples, run: 1.88 mV. `make mismatch`, 300 samples outside CI, run once on the schematic
       before the core was drawn: 1.94 mV
   * - 8
     - ss and ff corners: the model takes Cm from geometry and is 10 % off before any other error
     - serious
     - Cm comes from the model bench's own AC run of the summing and output stages (model/miller.sp) at the
       same corner
     - model bench, run: Cm 3.587 pF at tt, 3.926 and 3.945 pF at ss (wcs), 3.226 and 3.261 pF at ff (bcs),
       UGF error 4.90 % at worst. Test mim-1.1 in tests/model.test: one 1000 um2 cap_cmim read through the same
       fit gives 1.35, 1.50 and 1.65 pF at bcs, typical and wcs (pass)
   * - 9
     - ff corners: devices on the rails see 3.6 V against a 3.3 V rating
     - serious (reliability, no row)
     - the swing, step, startup and supply benches print vgs_max_v and vds_max_v. The devices above 3.3 V at
       3.6 V are listed in the datasheet
     - swing, step, startup and supply benches, run
   * - 10
     - startup bench timed from the wrong edge, PD sense inverted, final state taken from the run itself
     - serious
     - supply ramp timed from VDD at 99 %, PD release timed from its edge, inputs scaled with the supply,
       pass only with OUT within 1 mV of the input and the stage below 55 uA
     - startup bench, run. Stand-in tests: a stage drawing 60 uA and a stand-in that ignores PD both make the
       figure fail
   * - 11
     - PD asserted: the IBIAS pin rises toward junction breakdown
     - minor
     - IBIAS shunted to VSS in power-down, bench bias from a PMOS mirror on the supply
     - supply bench prints ibias_pd_v, run: 5 mV at tt
   * - 12
     - a 1:1 mirror fault gives a UGF ratio of 1.4 to 1.6 and may pass
     - minor
     - the fault disconnects the NMOS mirror's outputs from the N tail
     - fault mirror_output against ugf_ratio, run in the faults check: 2.31 to 2.51 over the corners. Since the core is drawn, the fault patches the drawing and
       the schematic alike and rebuilds the GDS
   * - 13
     - the Miller-size fault moves no figure of the model
     - serious
     - the model bench prints its own least UGF, held to 3 MHz by the project row model_ugf_min
     - fault miller_size against ugf_min, run in the faults check: 1.882 MHz at ss_hot. Its second entry,
       miller_size_model, against model_ugf_min: 1.885 MHz at ss_hot
   * - 14
     - PD does nothing (PDB miswired): the buffer still draws 175 uA and wakes in 0 us, passing every row
     - serious
     - startup fails unless, before PD falls, the supply current is below 1 uA and OUT sits within 10 mV of
       mid-supply with the input near either rail. Project row pd_current holds the power-down current to 1 uA
       at every corner
     - supply bench with row pd_current, run: 10 nA at worst. Fault pd_ignored (the bias block's PD tied to
       VSS) reads 281 uA to 345 uA over the corners. startup stand-in tests, pass
   * - 15
     - ss_cold, 2.5 V: with switches at half a pair device's beta the span is 0.16 V, so the window closes and
       both switches conduct in mid-range
     - serious
     - the case holds: at ss_cold mid-supply MSN carries 2.2 uA and MSP 3.0 uA, so each pair runs near 16 uA
       and the mirrors' loop gain 9ab stays near 0.2 (DC shares 0.12 and 0.17). Switch beta is now bounded
       below as well: 1/4 to 1/2 of a pair device's. A run outside CI with beta 1/8 (replicas scaled alike)
       gave a UGF ratio of 1.39 at ss_hot and 1.37 at ss_cold, and beta 1/4 gave 1.29 and 1.27, with the stage
       current near 50 uA in all four
     - istage and openloop at ss_cold and ss_hot, run. The beta 1/4 and 1/8 runs were made once outside CI
       on copies of the netlist
   * - 16
     - any corner, VCM in a transition: the openloop bench drives INP alone and reads Ad + Acm/2, because the
       switches steer the tails with the common mode and the bottom mirror no longer cancels that current at a
       few MHz, so its UGF peaks stand a few per cent above the follower loop's own
     - minor
     - the rows keep the openloop reading, which is the conservative one (higher peaks, slightly lower
       minimum). The loopgain bench also prints the follower loop's own UGF over its input range, with no
       row, and the datasheet compares the two
     - loopgain bench (ugf_min_mhz, ugf_max_mhz, ugf_ratio), run
   * - 17
     - ff_cold, VCM 2.65 V: the bottom mirror's pole (test current into DP1, -3 dB of v(FB)) is 18.6 MHz, 2.7
       times the 6.93 MHz UGF there, below the plan's three times (22.2 MHz, 3.2 times, at mid-supply)
     - minor
     - none. The plan's factor was a rule of thumb for the phase margin, which the loopgain bench measures
       directly. The mirror cannot grow for noise without moving this pole further down
     - loopgain bench (pm_min_deg), run. The pole was read once outside CI with an AC deck of its own on the
       schematic, which is not kept
   * - 18
     - ff_cold, PD released with the input at mid-supply: with 480/4 um top sources (noise attempt 1) the
       follower falls into a lasting 75 MHz oscillation, OUT swinging from 0.95 V to 2.84 V
     - serious for that sizing, not seen in the design
     - attempt 1 was not kept. The design's margin to this state is not known, so the startup bench's PD
       release case at three inputs is what guards it
     - startup bench, run, and the range crossings (`make crossings`), run once outside CI

