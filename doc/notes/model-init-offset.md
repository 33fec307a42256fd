# Preamp offset from the init release in the channel

At tt the whole-channel run counted 52 and the channel model 51 (50 before the legs' lag was modelled). The difference is at the preamplifier output. In the channel run (`signoff sim signoff/forlock.toml channel --corner tt`, schematic) the differential output steps to +6.9 mV as init falls at 0.4 ms and stays there until the sensor step at 1.0 ms. It then rides on the signal and decays with the high-pass, to about +2.7 mV at 201.5 ms. The model, with the same reruns, tracks the transistors' output within 0.3 mV once that offset is removed.

The preamp rerun runs the same preamplifier, bias and pseudo_bias with the same init sequence, and its output stays within 2 uV of zero through the init release. The rerun loads the outputs with Cs to vcm and takes the project's default trtol, while the channel connects them through the integrator's switches and runs at trtol=1. Which of these gives the step is not found.

A decaying offset is mostly rejected by the lock-in, but the four half periods see 6.2, 4.9, 3.8 and 3.0 mV on average, which is worth about one count (2%) of 52. The model therefore reads low by about one count at tt. Finding the source, and giving the rerun the same init release as the channel, is open.
