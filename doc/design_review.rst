Design review
=============

The channel plan was broken by reading and hand calculation before any circuit existed, and again by a second reading once the first circuits were under way. Every finding below holds a failing case, the fix that the design now carries, and the test or run that covers it. Status says what has been run so far, and a case that is only designed in and not yet shown by a run is marked so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - THD at 300 mVpp, 40 dB. A pseudo-resistor leg with one fixed gate acts as one weak-inversion device, so at +/- 75 mV its differential current goes as sinh(v/2Ut) and HD3 reaches 1.2 to 3.6%, above 0.3% even when settled.
     - blocker
     - Two balanced sections a leg, gates and wells following their own midpoint through a source follower, so each device sees a quarter of the swing at constant Vsg. fc lowered to 0.7 Hz.
     - row thd at every corner
     - met on the schematic at tt, slow and fast: 0.096, 0.108 and 0.075% at 310.1, 310.8 and 308.6 mVpp (preamp_thd, CI run of commit 0951c5a, 2026-12-22)
   * - 2
     - Input noise. The sensor sources were budgeted as thermal noise only. Their rppd and PMOS flicker noise take the total to 560 to 610 nV/rtHz at the fast corner.
     - blocker
     - About 80 kOhm of rppd 5 um wide and source PMOS of 3000 um2 each, OTA pair of about 2500 um2, both flicker lines and the noise gain of 1.45 in the budget.
     - row input_noise
     - met at tt, slow and fast: 313.7, 288.5 and 363.1 nV/rtHz on the schematic, and 328.7, 300.6 and 392.8 nV/rtHz on the extracted core (preamp_noise, CI run of commit 0951c5a, 2026-12-22)
   * - 3
     - Model agreement. A model that turns 0.05% into volts at a nominal 10 uA misses the corner spread of the sensor current (+26% at fast), so the model count is 26% low.
     - blocker
     - The model takes both sensor currents from a bias run at the same corner.
     - row model_agreement
     - met: the model takes both sensor currents from a bias rerun inside the channel bench at the same corner, and the preamp output left by the init release from a rerun with the integrator's Cs on the outputs; model_agreement 3.77, 0 and 1.89% at tt, slow and fast (CI run of commit 4a35a14, 2026-12-23)
   * - 4
     - Count granularity. The integrator residue at the three inner reference edges enters the count with weight 2, so a 1% gain change or 4 mV of comparator offset moves the count by 2 to 4 of about 51.
     - major
     - Superseded by case S1 below. The plan's dump at each edge removed the weight 2 but left a dead zone. Cint is now reversed at each synchronised edge, which cancels the inner residues exactly.
     - row count_typical, later model_agreement
     - superseded, see S1
   * - 5
     - THD bench. A sine started at zero phase leaves a high-pass transient that reads 0.12 to 0.15% THD on a linear amplifier.
     - major
     - The sine starts at cosine phase, and the decaying term is fitted and removed before the transform.
     - test: an ideal linear high-pass reads below 0.01% through the same measurement
     - met: tests/test_thd.py reads about 3e-13% for the ideal high-pass
   * - 6
     - Sequence. With rst_n and ref both starting at t = 0, the first synchronised edge can be missed and valid comes after the run ends.
     - minor
     - One sequence for bench and model: rst_n rises at 0.5 ms, ref first rises at 1.0 ms on a falling clock edge, the window opens on the first synchronised rise, and the run ends 2 ms after valid (205 ms).
     - channel bench prints valid_ms, counter_tb releases reset at many reference phases
     - met: the channel bench gives valid at 202.25 ms inside the 205 ms run at tt, slow and fast, and counter_tb releases reset at many reference phases
   * - 7
     - CI time. Full block reruns inside the channel bench and a model fault graded on the channel take about 270 CPU-minutes.
     - major
     - The model reruns only short block runs, and faults are graded on short rows, never on the channel.
     - CI run time
     - partly: no fault is graded on the channel, and the model's reruns took 104 to 112 s of CPU a corner; the channel itself took 63.9 to 67.6 minutes of wall time a corner, the longest job, and the whole CI run about 72 minutes (CI run of commit 4a35a14, 2026-12-23; signoff/pending, ci_time)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - Dumping the residue at each half period. In steady chopping each half emits the same whole number of pulses and drops the rest, so the count moves in steps of 4, stays at 48 from 0.048% to 0.051%, and reads 0 below 0.0024%.
     - major
     - At each synchronised reference edge the integrator reverses Cint instead of shorting it, between the last pulse counted with the old sign and the first counted with the new one. The residue then carries over with the right sign and only the two end residues reach the count. The counter drives a level (chop) that toggles at each synchronised edge, and the phase generator moves it to the Cint switches inside p1.
     - channel bench, counter_tb
     - built in the counter, phase generator and integrator. The model's record of counts in 0.001% steps from 0.040% to 0.060% (`make records-steps`, model with the tt parameters of the channel bench) moves one count a step, so no dead zone shows; the transistors have not run that sweep
   * - S2
     - Reset released while ref is high. A synchroniser reset to 0 shows a rise that never happened, so the first window is 160 ms instead of 200 ms and the count is 20% low with valid asserted.
     - major
     - The synchroniser and edge-detect flops reset to 1, so only a real low-to-high change of ref opens a window.
     - counter_tb cases that release reset with ref high
     - fixed: counter_tb releases reset with ref high and low (0 failures), and the planted fault counter_sync_reset_low is caught
   * - S3
     - init high. With every CB shorted the feedback factor is near 1, the crossover moves out and the phase margin falls to about 14 degrees.
     - major
     - Extra compensation is switched in while init is high.
     - preamp_loop prints a margin for each gain with init high as well
     - partly: preamp_init releases init at every gain and corner (overshoot at most 0.085%, settled within 105.3 us); preamp_loop prints the init-high margin at 40 dB only: 56.8, 62.5 and 51.5 degrees at tt, slow and fast (CI run of commit 0951c5a, 2026-12-22); at 34 and 26 dB the probed circuit with init high finds no working operating point (signoff/pending, init_power_up)
   * - S4
     - A bias block that never starts passes bias_startup, because the end of the run is taken as final.
     - major
     - The measurement fails unless both final sensor currents lie between 8 and 12 uA, and the 1% settling is measured only then.
     - tests of measure/bias.py, and the project row sensor_current
     - fixed: tests/test_bias_measure.py holds a never-starting case, and the project rows sensor_current_a and sensor_current_b are met at tt, slow and fast
   * - S5
     - Signed errors. A gain 1 dB low prints -1.0 and meets a limit of at most 0.3.
     - major
     - gain_error_db and model_error_pct are absolute values.
     - tests of the gain measurement with an error of -1 dB
     - fixed: tests/test_preamp_measure.py reads a gain 1 dB low as 1.0, and model_error_pct is the absolute difference in percent of the transistor count (bench/channel.py)

Review of the first landing
---------------------------

The landed design was read and run again at tt and slow. These cases came out of it, and the revised plan (R1 to R3) was reviewed once more by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - Simulation cost. The channel spent about 2,000 points a clock period and 11 to 15 ms a point with 523 MOS, so the 205 ms run needs hours, and a maximum step above 1 us or looser tolerances stopped at a clock edge with a Newton iterate turned into NaN.
     - blocker
     - Legs grouped by gain step (preamp_core 234 to 182 MOS), a phase generator with gate delays in place of RC delays (100 to 86 MOS), and every source edge of the benches in four pieces, so that a 10 us maximum step runs through every clock edge.
     - channel CPU time in the CI log; the 6 ms profiles and the whole runs in doc/notes/channel-run-time.md
     - partly: the channel runs 205 ms at tt, slow and fast in 63.9 to 67.6 minutes of wall time (counts 53, 52 and 53, CI run of commit 4a35a14, 2026-12-23), inside its 100-minute limit but about twice the budget
   * - L2
     - Floating nodes. At 40 dB the parked units' legs, midpoints, follower sources and gates had no DC path. In the slow-corner operating point the parked follower sources sat near 0 V, and .noise read a noise gain of 5e-6.
     - blocker
     - A parked leg has its gates on avdd and every inner node reset to its plate, which sits on vcm. The same resets hold the inner nodes on the plate while init is high.
     - preamp_noise at every corner (noise gain about 99 at 40 dB)
     - fixed on the schematic: preamp_noise reads a noise gain of 98.8 to 99.5 at tt, slow and fast
   * - L3
     - No operating point. preamp_noise, preamp_loop, preamp_cmfb, integrator_loop and common_mode printed no figure.
     - blocker
     - The small-signal benches carry the operating-point aid of bench/preamp_op_aid.inc (1e18 H from each summing node to its unit-1 plate), which the transient benches no longer include. An operating point from a power-up transient is the next step.
     - the five small-signal benches at every corner
     - fixed: every small-signal bench takes its op from a power-up transient and prints at tt, slow and fast: preamp_loop 93.2 to 105.8, preamp_cmfb 74.4, 78.8 and 66.1, integrator_loop 92.3, 93.2 and 91.7 degrees (CI run of commit 0951c5a, 2026-12-22); the init-high cases of preamp_loop at 34 and 26 dB stay open (S3)
   * - L4
     - Run labels. Figures were credited to a faster ngspice build. The machine has one ngspice, and run times differ only by load.
     - major
     - Every figure names the run that made it and says schematic.
     - README, notes and signoff/pending
     - fixed
   * - L5
     - preamp_ac. The slow corner did not finish in an hour, and six of eight mismatch samples gave no corner.
     - major
     - With the grouped legs, and a short rppd between each summing node and its legs, the step response decays cleanly. The bench takes about 90 s of CPU a corner.
     - rows gain_error, highpass_corner, gain_error_mismatch
     - fixed: AC bench, about 20 s a corner; gain_error at most 0.100 dB and fc 0.708 to 0.743 Hz at tt, slow and fast on the schematic, and 0.126 dB on the extracted core (CI run of commit 0951c5a, 2026-12-22)
   * - L6
     - Leg netlist. One leg section was written out twenty times by hand.
     - minor
     - One leg subcircuit, preamp_leg, serves all six legs.
     - spice/preamp_core.spice
     - fixed
   * - L7
     - Leg bias start-up. The replica's gate node took 40 to 60 ms to settle, so the legs were nearly off for the first 30 to 40 ms of the count window, and init left the midpoints 0.9 V from the summing node at slow.
     - major
     - A saturated replica of 110 units in a loop with an error amplifier, and init resets every inner leg node to its plate.
     - power-up transients of the preamplifier (doc/notes/preamp-replica-settling.md, doc/notes/preamp-leg-midpoint.md)
     - partly: rows leg_bias_settled (met, vgs within 0.034% when the window opens at every corner) and leg_midpoint_settled (missed: 23.9, 25.4 and 52.9 mV against 5 mV at tt, slow and fast, CI run of commit 0951c5a, 2026-12-22, signoff/pending)
   * - L8
     - THD stimulus. At slow the output swing was 294 mVpp, not 300.
     - minor
     - 1.56 mV input, and the bench prints the swing it reached.
     - project row thd_swing at every corner
     - fixed: 308.6 to 310.8 mVpp at tt, slow and fast
   * - R1
     - Simulation cost budget of the revised plan did not close at 1 us maximum step.
     - major
     - A longer maximum step once the fragile node is mended.
     - channel CPU time in the CI log
     - open, as L1
   * - R2
     - Modulator bench: 100 periods an input cost about 26 minutes at tt.
     - minor
     - 40 periods an input with the end-residue correction.
     - tests/test_modulator_measure.py (40 against 100 periods on a model signal); the modulator CPU time in the CI log
     - built: 20.6 to 21.1 minutes of wall time a corner (CI run of commit 4a35a14, 2026-12-23); the 40-against-100 check on transistors is not run yet
   * - R3
     - Leg law. A leg is Ix tanh(v/4Ut), bounded near 91 fA, so more leakage than that into a summing node rails the output.
     - minor
     - tanh in the plan; leakage into each summing node kept well under Ix.
     - thd at every corner; a leakage bench at fast
     - fixed: thd is met at every corner, and leg_leakage prints at most 19.1, 18.1 and 14.9 fA at tt, slow and fast against 20 fA (CI run of commit 0951c5a, 2026-12-22)

Review of the revised blocks
----------------------------

The changes that the revised blocks brought to the plan (the leg-bias loop, the leg resets and series rppd, the gate-delay phase generator, and the piece-wise source edges with their run cost) were read by one reviewer who had only the specification and a description of the changes, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - Leg-bias wind-up. The start-up detector releases the loop's drain node from vss, 1.2 to 1.5 V below its working level, so the pair drives vgs to 0.47 V against 0.27 V final at fast and the drain node winds up to vcm, from where only itune/100 pulls it back: 0.3 to 1.1 ms. A 1% settling of vgs is about 7% of leg current.
     - major
     - Preset the drain node near its working level and clamp it, give vgs an active pull-down, judge settling on the replica current, and hold init until it has settled.
     - a row on vgs and the leg midpoints when the window opens, at every corner
     - partly: vgs is within 0.034% of its final value when the window opens at every corner (leg_bias_settled, CI run of commit 0951c5a, 2026-12-22), but the leg midpoints miss their row (L7)
   * - V2
     - Ten leg-follower sinks for twelve followers.
     - minor
     - None needed: every follower has its own sink in preamp_leg. The diode that sets vgs is ten unit sinks wide for its mirror ratio.
     - spice/preamp_core.spice, spice/pseudo_bias.spice
     - not a fault
   * - V3
     - The reset switch on the node between the sections leaves 0.4 to 0.6 fC on 3 to 6 fF when init falls, a step of 70 to 200 mV, which saturates both sections and takes 2 to 3 ms to recover, past the opening of the window.
     - minor
     - Half-width dummies or a complementary switch, with the residue checked in the release transient.
     - the leg midpoint row (V1)
     - open
   * - V4
     - Level shifter at ss, 0 C, dvdd 1.08 V and avdd 3.6 V: the pull-down to load current ratio is 1.0 to 2.0 for an NMOS threshold of 0.92 to 0.85 V, so clk, rst_n and chop might never flip.
     - major
     - Wider pull-downs or longer loads, and the crossing run once.
     - the crossing run of the phase generator alone
     - shown by runs: the shifters flipped in the block alone at ss, 0 C, avdd 3.6 V, dvdd 1.08 V, and at ff, 70 C, avdd 3.0 V, dvdd 1.08 V (schematic, doc/notes/phase-generator-gate-delays.md), and the modulator met its row at the crossings shifter_ss and shifter_ff with dvdd 1.08 V and avdd 3.6 V (inl 0.0051 and 0.0042%, doc/crossings.md); no margin figure is printed
   * - V5
     - CPU time. 700 to 1,000 points a clock period at about 12 ms a point and 457 MOS give 57 to 82 minutes a corner and more at slow, against 25 (35 at slow) in the budget.
     - major
     - At most 150 points a half period, looser tolerances once a slow run shows the same decisions, and fewer MOS.
     - channel CPU time in the CI log
     - open, as L1
   * - V6
     - The piece-wise source edges leave the cause of the nan in place, and chop reaches the same kind of input inverter from the counter.
     - major
     - Find the node whose iterate turns into nan and mend it; show a chop toggle at slow.
     - the channel runs, which toggle chop five times
     - open: the node where the nan starts at clock edges is not found. At power-up in the ss_bcs crossing the nan first showed at the terminal of the bench's rppd source resistor on clk, and ideal source resistors removed that stop (doc/notes/modulator-ss-bcs-power-up.md); chop leaves the counter through an sg13g2_buf_2 cell

Review of the corner and layout round
-------------------------------------

The changes of the corner and layout round (the CMFB with a degenerated pair, the holders on the gain decode's series stacks, NMOS leg resets, the phase generator without its plate delay, and CA drawn as units) were read by one reviewer who had only the specification and a description of the changes. C1 came from the CI run that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - Phase ordering. Without the plate delay, p1d follows p1 and p2 follows p1d by gate delays alone, 0.3 to 0.5 ns, so skew between the phase wires could undo bottom-plate sampling.
     - major
     - The order comes from a causal chain of gates and holds at every corner on the schematic. The modulator's layout must keep the p1 and p1d wires equal in length.
     - row modulator_linearity at every corner
     - partly: met on the schematic at tt, slow and fast (0.0031, 0.0162 and 0.0041%, modulator, signoff sim); no run shows the margin against wire skew, and the modulator is not drawn
   * - F2
     - Inner-node leakage at 70 C. The junctions on a leg's inner nodes pull them away from the summing node at the fast corner, by tens of mV when the window opens.
     - major
     - The resets hold every inner node on its plate while init is high, and the project rows leg_leakage and leg_midpoint_settled print the DC current and the offset at every corner.
     - rows leg_leakage and leg_midpoint_settled
     - partly: leg_leakage is met (at most 19.1, 18.1 and 14.9 fA at tt, slow and fast), leg_midpoint_settled is missed (23.9, 25.4 and 52.9 mV, CI run of commit 0951c5a, 2026-12-22, signoff/pending)
   * - F3
     - CMFB correction range at 3.0 V, slow. The degenerated CMFB pair has less range, and the output common mode might not reach mid-supply.
     - minor
     - The degeneration is sized for the range at 3.0 V.
     - rows cmfb_stability and thd_swing at slow
     - partly: cmfb_stability (78.8 degrees) and thd_swing (310.8 mVpp) are met at slow on the schematic (CI run of commit 0951c5a, 2026-12-22); the range itself is not printed
   * - F4
     - Holders on the gain decode's series stacks have no logic function.
     - minor
     - Kept, because they give each stack node a DC path in every gain and init setting, so no node floats in an operating point. They cost five small MOS.
     - preamp_loop and preamp_noise operating points
     - kept; they did not bring back the init-high operating point at 26 dB (signoff/pending, init_power_up)
   * - C1
     - CA as 100 kit units in the schematic. Each unit's 55 mOhm series resistor puts 1.8 kS on the summing node in all, the current sum there rounds off at about 0.5 pA, and the femtoamp benches timed out in CI or read the rounding (546 fA).
     - blocker
     - CA is one plate in the schematic, which LVS matches to the 100 drawn units, and the small-signal benches start their power-up at 1e-14 A.
     - CI run times, rows leg_leakage and gain_error on the extracted core
     - fixed on the schematic (leg_leakage 19.1 fA at tt); the femtoamp rows can't be judged on the extracted core (doc/notes/preamp-ca-units.md)
