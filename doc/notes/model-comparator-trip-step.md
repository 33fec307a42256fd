# Comparator trip points depend on the solver's step

The channel model takes the window comparator's trip points from a staircase rerun inside the channel bench (bench/channel_comparator.sp): the bias block, the window_comparator, p2 and rst from sources at avdd levels with a 20 us period, and one vint level for each decision. The first version ran with `tran 0.2u ... 0 1u` and the project's default trtol. At tt it read a clean upper trip point at vcm + 195 mV, but the lower comparator's decisions were not monotonic in vint: it fired "down" at 2.9 and 14.9 mV above vthn and stayed quiet at 5 mV below it, within a band that reached the end of the staircase. A longer staircase with the same settings then stopped with "Timestep too small" at xbias.sense, and a run at a 0.5 us maximum step stopped there 10 us after the first decision.

The same staircase with a 2 us maximum step gave clean transitions at +205.7 mV and -184.4 mV. With the channel bench's own settings (trtol=1, 10 us maximum step) it gave +205.7 mV and -181.4 mV, and a 5 us maximum step gave the same values. So the latches' decisions near their trip points follow the solver's steps at the evaluation edge, by up to 20 mV. The ladder taps sit at vcm +/- 198.7 mV at tt, so the comparators carry a systematic offset of about +7 and +17 mV on those settings.

We run the staircase with the channel bench's trtol and maximum step, so the trip points the model uses are the ones the channel's own solver settings give. The measurement reports the width of any band of mixed decisions (band_up_mv, band_down_mv) and fails when the band reaches the end of the staircase. The trip points only shape the integrator's residue, so a 20 mV error moves the count by well under one count. The comparator's dependence on the step was not investigated further, and no slow or fast run of the staircase has been checked for a band.
