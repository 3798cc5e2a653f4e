Design review
=============

The plan was reviewed before design work. The review read the plan and worked its concrete cases through it step by
step. Nothing was simulated in that review, so its numbers were estimates until a bench confirmed them. Findings 1
to 13 come from that review, findings 14 and 15 from a second reading of the plan, finding 16 from a reading of the
first cut's benches, and findings 17 and 18 from the noise attempts (doc/failures.rst). Findings B1 to B5 come from
the review of the plan for the quiet redesign, findings 19 to 21 from the redesign's own attempts, findings C1 to
C5 from the review of the plan for the modes and views, findings 22 to 25 from the repairs after the quiet redesign
(its traces and the offset step's attempts), findings D1 to D5 from the review of the changed plan for the modes (a
cascode on the class-AB NMOS and the replicas' LP triode legs), findings 26 to 29 from the modes' own runs, and
findings 30 to 39 from drawing the whole buffer, findings 40 to 45 from the views for a chip team, and finding 46
from a PD release on the whole extraction outside CI. The table keeps each finding's failing case, its severity,
what was done, and the bench, test or run that covers it. "Run" means the bench ran at all five corners (tt,
ss_cold, ss_hot, ff_cold, ff_hot) in `signoff run signoff/rrbuf.toml`, with the drawn input stage extracted and the
other three blocks as schematic, unless the row says otherwise. Figures quoted in rows C2 to C4, 22, 23, 26 to 29
and D1 to D5 come from that run in CI at commit 1793a0a, and in the other rows from the one at commit 822c0dc,
before the modes, unless the row names the first cut or another run.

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
       UGF error 4.50 % at worst. Test mim-1.1 in tests/model.test: one 1000 um2 cap_cmim read through the same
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
     - fault mirror_output against gm_ratio in `signoff run signoff/rrbuf_input.toml`, run in the faults
       check: 2.29 to 2.47 over the corners. Since the core is drawn, the fault patches the drawing and the
       schematic alike and rebuilds the GDS. Until the gm bench took 6 s a corner, the fault ran against
       ugf_ratio (2.27 to 2.44, CI run at 85221b5)
   * - 13
     - the Miller-size fault moves no figure of the model
     - serious
     - the model bench prints its own least UGF, held to 3 MHz by the project row model_ugf_min
     - fault miller_size against ugf_min, run in the faults check: 1.841 MHz at ss_hot. Its second entry,
       miller_size_model, against model_ugf_min: 1.856 MHz at ss_hot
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
     - model bench with the row pair_ft_ratio, run: 3.20 at ff_cold on the whole extraction (CI run at
       ecb3263). `make nqs`, run once outside CI on the netlists of commit db7cb9e: phase margin 68.35 degrees
       at ff_cold, against 68.23 quasi-static. On the whole extraction (a73142d) it found no operating point
       and gave no figure (doc/failures.rst), so the drawn buffer's NQS margin is not known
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
     - the patch draws both Miller capacitors at twice their area in layout/rrbuf_out.tcl and in
       spice/rrbuf_out.spice alike, and both fault entries rebuild the layout (build = "make layout")
     - faults check, run at ecb3263: miller_size fails ugf_min (1.80 MHz at ss_hot) and miller_size_model
       fails model_ugf_min (1.81 MHz at ss_hot), on the whole extraction
   * - 19
     - ff_cold, openloop deck: Newton, gmin and source stepping fail, because their paths pass through states
       with both current switches on, and the transient fallback cannot settle the 1e-7 Hz servo, so OUT ends
       at a rail and the row reads nothing
     - serious (no measurement)
     - switches at a quarter of a pair device's beta, and in the servo decks (openloop and the model bench's
       Miller deck) a source that makes the level shift follow OUT only during ngspice's transient operating
       point. The gm deck is a DC sweep with the servo's DC form and needs no such source. Every deck that
       starts from an operating point at full supply has 1 TOhm shunts (istage ran 30 minutes without them at
       ss_cold)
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
   * - C1
     - full power, ff_cold, 3.6 V: an output pair cut to its 40 uA budget at the same VSG halves the second
       pole (gm of the output devices against the fixed capacitance of the wide summing devices at DN2 and
       DP2), and the phase margin falls from 68 to about 60 degrees, about 50 at a 25 uA class-AB floor
     - serious
     - the output pair keeps its idle current. The supply bench prints each block's share of the supply
       current and the output pair's least current over the common mode, and the datasheet gives each overrun
       of the budget its reason (Supply current by block)
     - supply bench (idd_bias_ua, idd_input_ua, idd_summing_ua, idd_class_ab_ua, idd_output_ua, out_min_ua),
       run: the output pair idles at 73.1 uA at tt, and its least over the common mode is 60.5 uA (ss_cold).
       Rows phase_margin and dc_gain_low_supply, run
   * - C2
     - low-power mode near VDD at ff_hot: at a quarter bias the degeneration drops fall, FB - VGN shrinks by
       about 70 mV, and the floating source collapses as in quiet attempt 1
     - serious
     - every degeneration rppd (top sources, bottom mirror and the VBS, VCN and VCP replicas) has an LP segment
       of three times its squares, shorted at full power by a switch in triode, so the drops stay in LP. The
       replica legs' triode devices are twice as long in LP (doc/failures.rst, "Low-power cascode bias")
     - openloop bench at full power and with LP asserted (fb_vgn_v; rows ugf_ratio_lp, ugf_min_lp, dc_gain_lp),
       run: FB - VGN at VCM = VDD is 60 mV (ff_hot) to 106 mV (ss_cold) at full power and 67 mV to 104 mV in LP,
       within 7 mV of each other at every corner (LP at tt, ss_cold and ff_cold from the CI run at 2f69b61)
   * - C3
     - handover of a shared sampling node at 3.6 V: the sleeping buffer's DN2 and DP2 float and are kicked
       about 2 V past a rail through the Miller capacitors
     - serious
     - power-down switches pull DN1 and DN2 to VDD (PMOS 2/0.5 um, gate PDB) and DP1 and DP2 to VSS (NMOS
       1/0.6 um, gate PD) in rrbuf_sum. The waking buffer's own nodes still leave the rails (finding 28)
     - handover bench (rows handover, handover_nodes, handover_stage, handover_asleep), leakage bench (rows
       pd_leakage_out, pd_leakage_in) and loopgain_shared at ff_cold (row phase_margin_shared), run: the shared
       node settles in 3.18 us at worst (ss_cold and ss_hot), the folding nodes and TN and TP stay within 0.093 V
       of the rails (ss_hot), OUT leaks 0.76 nA and INP and INN 0.65 nA at worst (ff_hot), and the follower keeps
       61.4 degrees at ff_cold with a sleeping buffer on OUT
   * - C4
     - low-power mode, PD release at ss_hot: VBS with about 10 pF of gate at a quarter of the replica current
       wakes in 11.5 us to 12.7 us against the 10 us row
     - serious
     - the top sources are 320/4 um over a 64/4 um replica (0.44 times the gate load), and the VBP leg keeps
       5 uA in LP through three more sinks and three more diodes switched in by LP
     - startup bench with LP asserted (row startup_lp), run: 5.49 us at ss_hot; 4.46 us to 5.13 us at the other
       corners in the CI run at 2f69b61
   * - C5
     - CI past 120 minutes on a 2-core machine: the same netlists took 110 CPU-minutes on one machine and 179
       on another, before the modes and the whole layout add their benches; the gm bench alone took 38 %
     - fatal
     - the gm bench is one DC sweep with two copies of the input stage (6 s a corner against 250 s, the same
       figures within 0.4 %); the openloop and loopgain decks take OUT from their AC analysis's own operating
       point instead of solving it twice (half the time, identical tables); mirror_output fails gm_ratio on the
       gm bench; dc_gain_low_supply no longer repeats the openloop sweep at the ss corners, which run at 2.5 V
       already; the CPU table below is read from the run's folders by doc/cpu.tcl
     - CI's CPU time, run: 43.4 CPU-minutes and 8 min 21 s on 8 cores at commit 822c0dc, against 110
       CPU-minutes and 19 min 26 s at 85221b5 on the same machine (CPU time of CI, below)
   * - 22
     - ff_cold, PD asserted: DN1, DN2 and FA float and rise up to 0.43 V above VDD (4.03 V), where they stay
       through power-down, so XMFN sees 3.98 V from gate to drain and the N pair's drains 4.03 V to the
       substrate; the benches' rail figures read only OUT, VGP and VGN and miss it
     - serious (reliability, no row)
     - the power-down switches of finding C3 hold DN1 and DN2 at VDD and DP1 and DP2 at VSS. FA, between the
       top cascode and the floating source, has no switch of its own
     - handover bench (nodes DN1, DN2, DP1, DP2 of the sleeping buffer), run. Copies of the supply and startup
       decks with every node saved, run once outside CI at ff_cold, ss_hot and tt before the switches
   * - 23
     - ff_cold (3.6 V, -40 C), common mode from about 2.45 V to VDD: the open-loop gain at 1 Hz is inverted
       (-119 dB at 3.0 V, a right-half-plane pole near 7 Hz), so the gate nodes' net conductance is negative
       there. The DC gain rows read only the magnitude, so an inverted gain passed them. The first cut of the
       low-power mode inverted it at 56 of 73 common modes at ff_cold and 62 at ff_hot
     - serious
     - traced to the avalanche current of the class-AB NMOS XMABN at 2.2 V from drain to source
       (doc/failures.rst, "Inverted low-frequency gain"). A cascode XMABN_C with its own gate leg now takes most
       of that voltage. The openloop bench reads a0 with its sign in both modes and counts the inverted common
       modes
     - openloop bench in both modes (a0_db, a0_inverted_steps), run: no common mode inverted at any corner in
       either mode (LP at tt, ss_cold and ff_cold from the CI run at 2f69b61). The DC gain at mid
       common mode is least at ff_hot: 82.6 dB at full power and 89.4 dB in LP
   * - 24
     - ss_cold, PD release with the input at mid-supply, with the NMOS cascodes' bias VCN raised by the second
       step attempt (DP2 at 0.537 V): the follower falls into a lasting 79 MHz oscillation. Once started it
       survives VCN pulled below the design's own value, so it is most likely a second state that the design
       has as well
     - serious (latent)
     - none yet: the design keeps its VCN leg, whose DP2 (0.433 V at ss_cold) lies 93 mV below the first
       variant that rang. The ring's loop is not traced. The gate capacitors of finding 27 damp a loop of the
       same kind; whether they remove this state was not run
     - startup bench, run. Startup decks with the VCN leg swept, run once outside CI at ss_cold and two crossings
   * - 25
     - ss_cold, 1 kHz follower from 0.2 V to 2.3 V: with the P pair alone the bottom mirror carries 70 uA and
       runs in triode, so the cascodes' drain difference becomes a current error, and the follower's offset
       moves by 0.36 mV across the handover. The model's THD reads -79.8 dB there, against about -90 dB at tt
     - minor (the THD row is met)
     - three attempts at the VCN leg (doc/failures.rst, "Offset step across the handover"), none kept, because
       each broke a row or came near findings 23 and 24. The offset bench prints the step at every corner
       under the stretch row offset_step, and its sigma over 30 samples under the row offset_step_sigma
     - offset bench with the rows offset_step and offset_step_sigma, run
   * - 26
     - LP at ss_cold with the P pair alone: the replica legs' triode devices drop a quarter of their
       full-power voltage, the bottom mirror runs 24 mV from drain to source and the LP UGF ratio reads 1.95.
       With the full-power drop kept instead, all four cascodes fall into triode at ff_hot and the LP DC gain
       reads 64 dB
     - serious
     - the triode devices are twice as long in LP (doc/failures.rst, "Low-power cascode bias")
     - openloop bench in LP (rows ugf_ratio_lp, ugf_min_lp, dc_gain_lp), run
   * - 27
     - LP with the output device carrying the load's current (tt at 2.6 V, ss_cold and ff_cold at 0.2 V): the
       loop that each Miller capacitor closes round its output device through a cascode crosses above the
       cascode's own pole, and the follower rings at 38 MHz to 57 MHz without decay. The loopgain bench read a
       gain margin of -0.27 dB; the step and wake-up benches in LP did not settle at the cold corners
     - serious
     - gate capacitors of 0.49 pF on VGP (to VDD) and VGN (to VSS). Narrower cascodes only moved the ring
       (doc/failures.rst, "Low-power ring of the cascoded Miller loops")
     - loopgain bench in both modes (gain_margin_db), step and startup benches in LP (rows
       buffer_lp and startup_lp), run: LP gain margin 14.7 dB at worst (ff_cold), LP step settling 2.19 us and LP
       wake-up 5.49 us at worst (five corners in the CI run at 2f69b61)
   * - 28
     - handover between two buffers: the waking buffer's TP fell to -0.79 V at ff_cold, because the shared node
       drags it through the P pair's gates while VBP still settles; its DN2 rose to VDD + 0.45 V, released at the
       PD edge while the node moved; and the bias lines' fast pull-offs kicked the sleeping buffer's TN, TP and DN1
       past the rails. 0.49 V to 0.79 V beyond a rail at every corner
     - serious (junctions forward-biased at every handover)
     - a follower on VBN holds TP (XMCL, 20/4 um, one more tail unit in the drawing); the
       folding-node holds release about 0.5 us late through a starved inverter on VBN; the pull-offs of VBN, VSWN,
       VBP, VSWP, VCP and VBS are 30 um long. One attempt, kept: 0.093 V at worst (ss_hot) against 0.1 V
     - handover bench (row handover_nodes), run
   * - 29
     - full power, the follower's own loop at the ends of its range: since the gate capacitors of finding
       27 came in, the loop's least UGF reads 2.67 MHz and its ratio 1.655 at ss_hot (3.31 MHz and 1.368 before,
       CI run at 822c0dc), where the output device runs in triode. The UGF rows hold the openloop reading, which
       meets them (3.49 MHz and 1.312 at worst)
     - minor (no row broken)
     - none yet. A smaller gate capacitor, or one on a single side, was not tried
     - loopgain bench (ugf_min_mhz, ugf_ratio), run
   * - D1
     - full power at ss_cold: the class-AB NMOS and its new cascode keep only 60 mV to 80 mV over their
       saturation voltages (estimate from single devices of assumed size)
     - minor
     - none needed: at ss_cold the class-AB NMOS runs 0.47 V to 0.51 V from drain to source against 0.09 V to
       0.17 V of saturation voltage, and the cascode is in triode near VDD as intended
     - operating points of the follower at 0.15 V, 1.25 V and 2.35 V at ss_cold, full power, outside CI
   * - D2
     - power-down at 3.6 V with the cascode gate pulled to VSS: XMABN_C sees 3.6 V from gate to drain, past
       the 3.3 V rating, and the new pulls put 3.6 V from gate to drain on the input pairs
     - minor
     - VABC is pulled to VDD in power-down and its diode stack is cut off at its foot (NMOS 4/0.6 um, gate
       PDB). The pairs' gate-to-drain stress in power-down is listed in the datasheet (Voltage ratings)
     - startup and leakage benches (power-down at every corner), run
   * - D3
     - fault pd_pulloff on a DC leakage sweep: VGP floats, and whether the fault fails rests on pA-level off
       currents and the 1 TOhm shunts, not on the devices
     - minor
     - the leakage bench enters power-down from the running follower and then forces OUT, INN and INP in nine
       holds of 100 us, so VGP starts from its active level
     - fault pd_pulloff, run: not caught. Without XMOFFP the top cascode carries VGP
       to VDD within 50 ns of the PD edge, and OUT leaks 1.04 nA at ff_hot against 0.76 nA; the fault stands in
       signoff/pending. Before the slow pull-offs came in, the same bench caught it at every corner (41 nA to
       124 nA, signoff sim outside CI)
   * - D4
     - CI time of the modes: the LP halves of the openloop and loopgain sweeps, the new transients and the 30
       LP offset samples bring the slower machine to about 160 CPU-minutes (estimate)
     - minor
     - measured instead of estimated: 75.4 and 80.2 CPU-minutes on this machine at 1793a0a and 6ad402c, about
       123 and 131 on the slower one by the 179/110 ratio. The openloop and loopgain decks run one mode a run, so the miller_size fault reruns
       the full-power sweep alone, and the LP rows whose five-corner sweep CI cannot afford run where they bind,
       with `make lp-corners` for all five
     - CI's CPU time (CPU time of CI, below)
   * - D5
     - latch checks in LP: a fixed 55 uA lets an LP input stage latched at 22 Iref pass
     - minor
     - the startup, modes and handover posts hold the stage to 5.5 Iref of the mode in force (13.75 uA in LP,
       55 uA at full power). The LP stage settles at 13.07 uA at most (ff_cold, input VDD - 0.2 V)
     - startup bench in LP and modes bench, run; tests of both posts in both modes
   * - 30
     - lp_summing once rrbuf_sum is drawn: the patch edits only the schematic, which no deck simulates, and its
       context no longer matches the single-finger units, so the fault would error instead of being caught
     - serious
     - the patch draws the six more VBN units and the LP switch in the class-AB NMOS row and adds them to the
       schematic alike (build = "make layout"); LVS of the patched copy matches
     - faults check, run at ecb3263: supply_current_lp reads 81.5 uA at tt against 70
   * - 31
     - pd_pulloff once rrbuf_out is drawn: the same as finding 30 for the pull-off on VGP
     - serious
     - the patch ties the pull-off's drain to VDD in the drawing and the schematic alike (build = "make
       layout"). It is still not caught (finding D3)
     - faults check, run at ecb3263: OUT leaks 0.71 nA at ff_hot against 0.49 nA; open in signoff/pending
   * - 32
     - supply bench on the extracted summing stage: the block shares came from the terminal currents of named
       devices, which the extraction renumbers, so supply_current, pd_current and supply_current_lp got no
       value
     - serious (rows unmeasured)
     - the summing share is the current of the block's own supply pin (class-AB stacks included); the
       class-AB share is no longer printed
     - supply bench, run; its tests on the stand-in
   * - 33
     - a 34 um Miller capacitor: Magic's cap_cmim generator draws at most 30 um a side
     - minor
     - each Miller capacitor is two 24.03 um units, within 0.1 % of the plate, as two instances in the
       schematic
     - LVS of rrbuf_out, run; fault miller_plate (one unit's top plate off its strap) fails LVS
   * - 34
     - bent rppd: Magic's snake generator leaves the last end contact unconnected (the resistor extracts
       open) and counts each bend as 0.53 um to 0.88 um more length, 1.3 % over the schematic
     - serious (LVS)
     - the bias block paints the missing poly and draws its fingers that much shorter; the summing stage
       takes its bent rppd from the PDK's KLayout PCell (layout/rppd.py), which carries its own EXTBlock
     - LVS of rrbuf_bias and rrbuf_sum, run
   * - 35
     - CI time of the whole extraction: one device per drawn finger (319 in all) and 1,069 wiring capacitors;
       the openloop bench took 17.9 minutes in CI against 10.3 with the input stage alone extracted (runs at
       ecb3263 and 6ad402c)
     - serious (budget)
     - finger counts chosen for it (the top sources five 64 um fingers, the cascodes four, dummies single
       fingers), the fault pd_ignored aimed at the short leakage bench, and one row on the whole extraction
       (the loopgain deck of signoff/rrbuf_macro.toml)
     - CI's CPU time, run at a73142d: 134.1 CPU-minutes and 28 min 30 s (CPU time of CI, below)
   * - 36
     - top cell: straps of two blocks in one column fall 0.5 um apart, and a strap or a TopMetal1 line may
       cross a block's MIM capacitors
     - serious (short)
     - the input stage is shifted in its column, and layout/rrbuf.tcl stops with an error when two straps of
       different nets come within 0.85 um or a strap or line crosses a block's Metal5 or TopMetal1
     - DRC and LVS of the top cell (signoff/rrbuf_macro.toml), run; fault out_strap (the Via4 under the OUT
       strap left out) fails LVS
   * - 37
     - LP at ff_cold: the output pair idles at 21.5 uA against the 21.9 uA of out_quiescent_lp, and the LP
       supply current read 70.98 uA, over 70 uA, with the input and output stages extracted and the other two
       blocks as schematics (outside CI); no row holds it there (supply_current_lp holds at tt, 67.4 uA)
     - minor (no row broken)
     - none: the output pair's fingers now match the class-AB replica units, which raised its idle current
       by about 3 %
     - outstage bench of signoff/rrbuf_out.toml, run; supply bench in LP at ff_cold, outside CI, not rerun on
       the whole extraction
   * - 38
     - LP wake-up from a PD release at ff_hot with the input at 0.2 V: 6.68 us on the whole extraction against
       4.85 us on the schematics (make lp-corners and one schematic startup run at ff_hot, both at ecb3263
       outside CI), so the row's binding corner moved from ss_hot (5.84 us) to ff_hot
     - minor (no row broken; limit 10 us)
     - startup_lp now runs at ff_hot, where it binds. Which wired node slows the low-input case was not traced
     - startup bench in LP at ff_hot, run at a73142d: 6.68 us; `make lp-corners` for all five corners
   * - 39
     - the outside-CI configurations benches/crossings.toml and benches/nqs.toml still listed only rrbuf_input
       with its layout, so their runs simulated the other blocks as schematics
     - serious (records of the wrong netlist)
     - both list the four drawn blocks; the first crossings run on this step's netlists was made again
     - tests/make.test compares their drawn cells with signoff/rrbuf.toml's, run in CI
   * - 40
     - the fault builds that run `make layout` start side by side in CI, and the PDK's KLayout PCell library
       writes each module it preprocesses to a fixed name in /tmp and deletes it after the import, so one
       rppd.py deleted another's modules (CI at c7de5ab: miller_size_model's build wrote no rrbuf_sum GDS,
       signoff/rrbuf.toml SIGNOFF FAIL)
     - serious (CI fails at random)
     - layout/rrbuf_sum.tcl runs rppd.py with TMPDIR in the cell's own build folder, and a failed drawing
       prints its cell and the script's own error first (signoff quoted a harmless Magic message instead)
     - six rppd.py runs at once: three failed with a shared /tmp, none with a folder each; four `make layout`
       in copies at once, all built; the four fault builds in CI
   * - 41
     - review C's note: a model that recovers a sampling kick with its UGF and slew current alone settles a
       large kick about twice as slowly as the transistors. With an output stage of its own the model settles
       a kick near the rails 22 % to 42 % early instead, because the kick drives the folding nodes out of their
       operating point (DP2 to -0.07 V at VDD - 0.3 V, tt)
     - serious (row model_kick missed)
     - five output stages tried (doc/failures.rst); the pole and delay on the command with the class-AB square
       law on OUT is kept, and model_kick stands in signoff/pending with its attempts
     - model bench (kick bench on the transistors, model/kick_tb.sv on the model), run; kicks at mid-supply
       printed beside it
   * - 42
     - the offset bench's transient had not settled 10 us after its step to VDD - 0.3 V: the error still moved
       by 0.25 uV to 1 uV per us, and read up to 6.8 uV short at that level (LP sample 5 at tt)
     - minor (under 1 % of any row's margin)
     - the bench takes its three levels from a DC sweep that starts at the mid-supply operating point, at a
       quarter of the CPU time; figures agree within 0.01 mV on 61 runs at tt and five corner runs
     - offset bench, run; tests/benches.test with the DC table
   * - 43
     - the own rule script sampled LU.b on a 0.25 um grid with a bound of half a diagonal, and its own GDS
       reader refused magnified references and read a file without its units record
     - minor (every figure was within its bound)
     - layout/rules.py measures both rules on KLayout's geometry engine: LU.b by a bisection on the grown ties
       (within a few nm), spacing by KLayout's separation check with shielding off; rrbuf_out reads 5.297 um
       against a sampled 5.240 um and a bound of 5.417 um
     - rules bench of each drawn block and the top cell, run; tests/rules.test (95 cases, among them the two
       places where the PDK's deck is looser than its rule)
   * - 44
     - xschem in batch mode with the PDK's xschemrc: PDK names another kit on this machine, the rc stops halfway
       and xschem still exits 0; without default_schematic=ignore the netlist gets an empty .subckt rrbuf that
       would stand in for the real one
     - serious (a wrong netlist with a passing exit code)
     - xschem/netlist.tcl sets PDK=ihp-sg13g2 and counts a Tcl_AppInit error as a failure; the symbol carries
       default_schematic=ignore
     - tests/symbol.test (34 cases, with swapped-pin copies of the symbol that must fail), run in CI
   * - 45
     - LP: the model's UGF tones start at 1 MHz, above the LP UGF near VSS and VDD at ss_hot (1.2 MHz least),
       so the LP model bench found no unity crossing
     - serious (LP rows not measured)
     - in LP the tone window is four times as long, with tones from 0.25 MHz to 3 MHz; model_ugf_lp holds at
       ss_cold (9.60 %) and model_ugf_min_lp at ss_hot (1.215 MHz)
     - model bench in LP at ss_cold and ss_hot, run; tests/model.test icarus-1.4
   * - 46
     - every PD release: XMOFF_SWP, turning off, lifts VSWP and XSWP above VDD until VBN is up
     - serious (beyond the rating; XMSWP_L's drain junction forward-biased)
     - none yet; datasheet, Voltage ratings
     - no bench reads these nodes through a wake-up

CPU time of CI
--------------

`.ci/run` in a fresh clone at commit 1e97caf, with an empty HOME and CI=true, took 29 min 38 s on 8 cores and
133.7 CPU-minutes (user 7946 s, sys 76 s, from `time`), with every block drawn and every bench simulating the
whole extraction. Against the run at a73142d (28 min 30 s, 134.1 CPU-minutes), the offset bench fell from 21.2 to
2.9 minutes once it took its levels from a DC sweep (finding 42), and the model bench grew from 12.4 to 25.2
minutes with the kick bench at full power, the output impedance and noise runs and two LP runs, and the fault
miller_size_model with it from 19.4 to 25.4. The run at ecb3263 took 27 min 42 s and 137.1 CPU-minutes. All are
under the 150 CPU-minutes of finding C5 on this machine, with 13 to 16 minutes to spare; by the ratio of the two
machines on the same netlists (110 and 179 CPU-minutes) they would be about 220 CPU-minutes on the slower one.
Before the blocks were drawn, at 6ad402c, CI took 17 min 9 s and 80.2 CPU-minutes (user 4778 s, sys 36 s), and
at 1793a0a 75.4 CPU-minutes on the same netlists, so this machine varies by about 6 % between runs. Before the
modes, at 822c0dc, CI took 43.4 CPU-minutes. The table below was written by doc/cpu.tcl (`make cpu`) from the run
folders of the run at 1e97caf. Each run's minutes are its wall time, from its first file written to its last.
The configurations and the tests ran side by side on 8 cores, so runs shared cores at times and the table adds
up to 166.7 minutes against the 133.7 that `time` measured. The tests, the model's testbench and the layout took
the rest of the CPU time.

==================  ==========================================  ======  ========
Configuration       Group                                         Runs   Minutes
==================  ==========================================  ======  ========
rrbuf               fault lp_summing (supply)                        1       1.1
rrbuf               fault miller_size (openloop)                     5       9.0
rrbuf               fault miller_size_model (model)                  5      25.4
rrbuf               fault pd_ignored (leakage)                       5       2.0
rrbuf               fault pd_pulloff (leakage)                       5       1.8
rrbuf               handover                                         5       7.3
rrbuf               istage                                           5       1.4
rrbuf               leakage                                          5       0.9
rrbuf               loopgain                                         6      11.2
rrbuf               loopgain_shared                                  1       4.4
rrbuf               model                                            7      25.2
rrbuf               modes                                            1       0.9
rrbuf               noise                                            5       0.3
rrbuf               offset                                          65       2.9
rrbuf               openloop                                        10      17.1
rrbuf               startup                                          6      18.0
rrbuf               step                                            10       8.6
rrbuf               supply                                           6       6.3
rrbuf               swing                                           10       4.4
rrbuf               all                                                    148.2
rrbuf_input         check drc                                        1       0.2
rrbuf_input         check lvs                                        1       0.0
rrbuf_input         check pex                                        1       0.0
rrbuf_input         fault mirror_output (gm)                         5       1.3
rrbuf_input         gm                                               5       1.2
rrbuf_input         rules                                            5       0.3
rrbuf_input         all                                                      3.1
rrbuf_bias          bias                                             5       0.1
rrbuf_bias          check drc                                        1       0.1
rrbuf_bias          check lvs                                        1       0.1
rrbuf_bias          check pex                                        1       0.0
rrbuf_bias          rules                                            5       0.1
rrbuf_bias          all                                                      0.4
rrbuf_sum           check drc                                        1       0.3
rrbuf_sum           check lvs                                        1       0.2
rrbuf_sum           check pex                                        1       0.2
rrbuf_sum           rules                                            5       0.1
rrbuf_sum           sum                                              7       0.5
rrbuf_sum           all                                                      1.3
rrbuf_out           check drc                                        1       0.2
rrbuf_out           check lvs                                        1       0.0
rrbuf_out           check pex                                        1       0.0
rrbuf_out           outstage                                         5       1.2
rrbuf_out           rules                                            5       0.1
rrbuf_out           all                                                      1.5
rrbuf_macro         check drc                                        1       0.8
rrbuf_macro         check lef                                        1       0.0
rrbuf_macro         check lvs                                        1       0.5
rrbuf_macro         check pex                                        1       0.3
rrbuf_macro         loopgain_macro                                   5      10.0
rrbuf_macro         rules                                            5       0.4
rrbuf_macro         all                                                     12.0
every one           all                                                    166.7
==================  ==========================================  ======  ========

What moved between 6ad402c, when only the input stage was extracted, and the run at a73142d:

- Every bench of signoff/rrbuf.toml simulates 319 extracted devices and 1,069 wiring capacitors, where the
  schematic bias, summing and output stages had about 100 devices, so each run takes 70 % to 100 % longer
  (openloop 10.3 to 19.1 minutes, startup 8.9 to 16.8, offset 9.0 to 21.2, against 6ad402c).
- The drawn blocks bring four small configurations (about 1 to 4 minutes each) and signoff/rrbuf_macro.toml,
  whose loopgain deck on the whole extraction at five corners takes 14.1 minutes.
- The fault pd_ignored now fails the leakage row (2.8 minutes) instead of pd_current on the supply bench (5.2
  minutes at 6ad402c; not run on the whole extraction).
- The model bench still runs the openloop sweep again, because a bench cannot read another bench's folder, and
  so does its fault miller_size_model, one of the largest items at 19.4 minutes.
