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
     - met on the schematic at tt, slow and fast: 0.085 to 0.216% (preamp_thd, CI run on a clean clone)
   * - 2
     - Input noise. The sensor sources were budgeted as thermal noise only. Their rppd and PMOS flicker noise take the total to 560 to 610 nV/rtHz at the fast corner.
     - blocker
     - About 80 kOhm of rppd 5 um wide and source PMOS of 3000 um2 each, OTA pair of about 2500 um2, both flicker lines and the noise gain of 1.45 in the budget.
     - row input_noise
     - open: sensor sources of 9000 um2 and an input pair of 4000 um2 are in, but the noise bench finds no operating point (doc/notes/preamp-operating-point.md)
   * - 3
     - Model agreement. A model that turns 0.05% into volts at a nominal 10 uA misses the corner spread of the sensor current (+26% at fast), so the model count is 26% low.
     - blocker
     - The model takes both sensor currents from a bias run at the same corner.
     - row model_agreement
     - open: the model is not built yet (signoff/pending)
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
     - met at tt: the channel bench gives valid at 202.25 ms inside the 205 ms run, and counter_tb releases reset at many reference phases
   * - 7
     - CI time. Full block reruns inside the channel bench and a model fault graded on the channel take about 270 CPU-minutes.
     - major
     - The model reruns only short block runs, and faults are graded on short rows, never on the channel.
     - CI run time
     - open: the channel and modulator runs exceed the CI limit with CI's ngspice build and are stopped at 30 minutes (doc/notes/channel-run-time.md)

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
     - built in the counter, phase generator and integrator; the channel at tt counts 52 (faster ngspice build). The dead zone itself is not yet shown gone by a run, which needs the model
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
     - designed in (a second Miller capacitor switched by init), not yet shown: the loop benches have no operating point, and no power-up bench releases init at every gain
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
     - fixed for gain_error_db (tests/test_preamp_measure.py reads a gain 1 dB low as 1.0); model_error_pct comes with the model
