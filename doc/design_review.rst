Design review
=============

The plan was reviewed before design work. The review read the plan and worked its concrete cases through it step
by step. Nothing was simulated in that review, so its numbers were estimates until a bench confirmed them.
Findings 1 to 13 come from that review, findings 14 and 15 from a second reading of the plan, finding 16 from a
reading of the first cut's benches, and findings 17 and 18 from the noise attempts (doc/failures.rst). Findings
B1 to B5 come from the review of the plan for the quiet redesign, and findings 19 to 21 from the redesign's own
attempts. The table keeps each finding's failing case, its severity, what was done, and the bench, test or run
that covers it. "Run" means the bench ran at all five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) in `signoff
run signoff/rrbuf.toml`, with the drawn input stage extracted and the other three blocks as schematic, unless
the row says otherwise. Figures quoted in a row come from that run in CI at commit 85221b5, unless the row names
the first cut or another run.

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
     - switch beta a quarter of a pair device's (half in the first cut). Project row istage_current holds the
       stage at 55 uA or less, DC and slow transient sweeps up and down. Worst 53.1 uA (ff_cold), and the
       transient sweeps up and down peak no higher than the DC sweep
     - istage bench with the row istage_current, run. startup bench requires the stage below 55 uA, run
   * - 3
     - ss_cold, 2.5 V: body effect closes the switch window, gm rises 1.7 times
     - serious
     - P-pair n-wells on their common source, stack redone with body effect. The window still closes at ss
       (finding 15), and the UGF ratio holds at 1.295 (ss_cold) and 1.302 (ss_hot)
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
     - step bench, run. Settling meets the row at every corner (0.65 us at worst). The Miller nodes still
       swing while slewing: DN2 falls to 1.93 V and DP2 rises to 1.56 V at ff_cold (3.6 V)
   * - 6
     - ff_cold, 3.6 V: phase-margin lags summed one pole at a time leave 47 degrees
     - serious
     - UGF aimed at 4.5 MHz at tt, output pole from the output pair (73 uA at tt since the quiet redesign),
       whole loop simulated
     - loopgain bench (pm_min_deg, gain_margin_db), run. Least phase margin 68.2 degrees (ff_cold) and least
       gain margin 14.6 dB (ff_hot)
   * - 7
     - tt, 30 seeds: the summing stage's mismatch puts the sample sigma above 3 mV one time in ten
     - serious
     - rppd degeneration of the top sources and bottom mirror, large pair areas
     - offset row, 30 samples, run: 1.17 mV. `make mismatch`, 300 samples on the extracted core outside CI
       (netlists of commit db7cb9e): 1.05 mV. The first cut gave 1.94 mV with 300 samples on its schematic
   * - 8
     - ss and ff corners: the model takes Cm from geometry and is 10 % off before any other error
     - serious
     - Cm comes from the model bench's own AC run of the summing and output stages (model/miller.sp) at the
       same corner
     - model bench, run: Cm 3.556 pF at tt, 3.897 and 3.911 pF at ss (wcs), 3.200 and 3.225 pF at ff (bcs),
       UGF error 4.40 % at worst. Test mim-1.1 in tests/model.test: one 1000 um2 cap_cmim read through the same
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
     - fault mirror_output against ugf_ratio, run in the faults check: 2.27 to 2.44 over the corners. Since
       the core is drawn, the fault patches the drawing and the schematic alike and rebuilds the GDS
   * - 13
     - the Miller-size fault moves no figure of the model
     - serious
     - the model bench prints its own least UGF, held to 3 MHz by the project row model_ugf_min
     - fault miller_size against ugf_min, run in the faults check: 1.841 MHz at ss_hot. Its second entry,
       miller_size_model, against model_ugf_min: 1.854 MHz at ss_hot
   * - 14
     - PD does nothing (PDB miswired): the buffer still draws 175 uA and wakes in 0 us, passing every row
     - serious
     - startup fails unless, before PD falls, the supply current is below 1 uA and OUT sits within 10 mV of
       mid-supply with the input near either rail. Project row pd_current holds the power-down current to 1 uA
       at every corner
     - supply bench with row pd_current, run: 12 nA at worst. Fault pd_ignored (the bias block's PD tied to
       VSS) reads 204 uA to 215 uA over the corners. startup stand-in tests, pass
   * - 15
     - ss_cold, 2.5 V: with switches at half a pair device's beta the span is 0.16 V, so the window closes and
       both switches conduct in mid-range
     - serious
     - the case holds: in the first cut at ss_cold mid-supply MSN carries 2.2 uA and MSP 3.0 uA, so each pair
       runs near 16 uA
       and the mirrors' loop gain 9ab stays near 0.2 (DC shares 0.12 and 0.17). Switch beta is now bounded
       below as well: 1/4 to 1/2 of a pair device's. A run outside CI with beta 1/8 (replicas scaled alike)
       gave a UGF ratio of 1.39 at ss_hot and 1.37 at ss_cold, and beta 1/4 gave 1.29 and 1.27, with the stage
       current near 50 uA in all four. The quiet redesign moved the switches to 1/4 (finding 19)
     - istage and openloop at ss_cold and ss_hot, run. The beta 1/4 and 1/8 runs were made once outside CI
       on copies of the first-cut netlist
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
     - none for the first cut. The plan's factor was a rule of thumb for the phase margin, which the loopgain
       bench measures directly. The quiet redesign holds the pole at 2.7 times the largest UGF (finding B2)
     - loopgain bench (pm_min_deg), run. The model bench now prints the pole in every run, by another reading
       (the mirror's current transfer to OUT), which puts the first cut at 2.33 times at ff_cold
   * - 18
     - ff_cold, PD released with the input at mid-supply: with 480/4 um top sources (noise attempt 1) the
       follower falls into a lasting 75 MHz oscillation, OUT swinging from 0.95 V to 2.84 V
     - serious for that sizing, not seen in the design
     - cause found (doc/failures.rst, "Ring after the PD release, found"): rrbuf_sum's old local power-down
       sense released the class-AB gate lines while the larger VBS line was still high, and the cascoded
       Miller loop was thrown out of its linear range into a 70.7 MHz limit cycle. With PD and PDB from the
       bias block (finding B4) the same sizing woke in 1.67 us
     - startup bench, run, and the range crossings (`make crossings`), run once outside CI. The sizing of
       attempt 1 with and without the PD ports was run once outside CI on the first-cut schematic
   * - B1
     - tt, mid common mode: the plan put the summing stage's share of the noise below what its headroom
       allows, from the N pair's drain, while the binding drops are the bottom mirror at VCM = 0 and the
       output-branch cascodes under the output PMOS's gate drive
     - fatal for the noise budget
     - the output pair runs at a larger gate drive (40/0.5 um and 36/0.6 um, idling at 73 uA at tt in one
       operating point of the supply deck, outside CI), which leaves the top sources 5.5 kOhm of degeneration.
       The bottom takes 3.6 kOhm, which the P pair leaves at VCM = 0 and ff_hot (quiet attempt 2 broke with 4.6
       kOhm). The noise bench prints each group's share. The row stays missed (103.5 nV/rtHz at tt, 120.8 at
       ff_hot), above a floor of 64.7 and 72.1 (datasheet, Noise)
     - noise bench (vn_pairs_nv, vn_sources_nv, vn_mirror_nv, vn_degeneration_nv, vn_rest_nv), run. The
       floor's thermal share from the noise deck with its summary at 100 kHz, run once outside CI at tt and
       ff_hot. The drops at 2.5 V ss_cold, ff_hot and the four crossings: openloop, step and crossings runs
   * - B2
     - the bottom mirror's flicker bought with area drops its pole under the UGF
     - fatal
     - the model bench prints the mirror's pole and its ratio to the largest UGF, and the project row
       mirror_pole_ratio holds it at 2.7 or more. Degeneration lowered the pole, so the mirror went down to
       120/3.5 um (quiet attempt 3) and then to 110/3.2 um, which puts it at 2.8 times or more. The mirror's
       flicker is left as it falls out of that size
     - model bench with the row mirror_pole_ratio, run: 2.82 at ff_cold, 2.83 at ss_cold
   * - B3
     - pairs taken past their fT limit lag by about 0.3 rad at the UGF while the quasi-static loop gain still
       shows 66 degrees
     - serious
     - the pairs stop at the fT limit (21/6.5 um N, 38.5/3.5 um P). The model bench prints each type's least
       fT, and the project row pair_ft_ratio holds the least fT at three times the largest UGF. `make nqs` runs
       the loopgain bench at ff_cold with the PDK's NQS card on every pair device
     - model bench with the row pair_ft_ratio, run: 3.14 at ff_cold. `make nqs`, run once outside CI on the
       netlists of commit db7cb9e: phase margin 68.35 degrees at ff_cold, against 68.23 quasi-static
   * - B4
     - low-power mode at ff, 3.6 V: a quarter bias trips rrbuf_sum's local power-down sense, so OUT is not
       driven
     - fatal for the mode
     - rrbuf_sum takes PD and PDB from the bias block, and the local sense is gone
     - startup and supply benches with the rows startup and pd_current, run. Fault pd_ignored (the bias block's
       PD tied to VSS), run in the faults check
   * - B5
     - once rrbuf_out is drawn and simulated from its extraction, the miller_size patch reaches no deck
     - serious
     - not yet due: rrbuf_out is still a schematic, so the patch still reaches every deck. It must patch the
       drawing too, with build = "make layout", when rrbuf_out is drawn
     - faults check, run (miller_size and miller_size_model)
   * - 19
     - ff_cold, openloop deck: Newton, gmin and source stepping fail, because their paths pass through states
       with both current switches on, and the transient fallback cannot settle the 1e-7 Hz servo, so OUT ends
       at a rail and the row reads nothing
     - serious (no measurement)
     - switches at a quarter of a pair device's beta, and in the three servo decks a source that makes the
       level shift follow OUT only during ngspice's transient operating point. Every deck that starts from an
       operating point at full supply has 1 TOhm shunts (istage ran 30 minutes without them at ss_cold)
     - openloop, gm and model benches, run, and the crossings, run once outside CI
   * - 20
     - high common mode: when the bottom mirror's gate FB falls below VGN, the floating source's NMOS takes the
       whole branch and FA collapses onto FB; the UGF falls to 3.72 MHz at VCM = 2.95 V (ff_hot)
     - serious
     - the output NMOS (36/0.6 um) keeps VGN below FB at the lowest mirror current
     - openloop bench (ugf_ratio), run
   * - 21
     - ss_cold, VCM = 0: 4.6 kOhm under the bottom mirror leaves it below saturation at 70 uA, and the UGF
       ratio reads 1.566
     - serious
     - 3.6 kOhm
     - openloop bench (ugf_ratio) at ss_cold, run, and the crossing ff with wcs passives at -40 C, run once
       outside CI
