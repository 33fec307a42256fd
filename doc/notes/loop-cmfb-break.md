# CMFB probe must sit where both CMFB inputs have merged

The first common-mode probe broke the loop between the outputs and the sense network on cms. It read a loop gain that starts near +180 degrees and stays near +90 degrees from 3 Hz to 1 kHz, and the post refused it as positive feedback. Breaking the whole output node, or the gate of the sense-side CMFB device, gave the same shape.

The cause is the reference input. The outputs reach vcm through the sampling load and the parked feedback plates, and vcm is the gate of the other CMFB device. With the loop opened on the sense side only, that path stays closed with a gain of about 1.5 from a few Hz to a few kHz, so the opened circuit was itself unstable and the probe did not read the CMFB loop.

The probe now sits between the CMFB diode node vc and the four load gates, where the sense and reference paths have merged. The loop then starts near -90 degrees above 10 Hz as expected. A DC check of the whole-node break gave a return ratio of about 2.7e5, so the loop is negative feedback at DC.

The input pair still closes a positive common-mode path of its own through CB and the legs, which adds lag below 10 Hz (about -127 degrees at 1 Hz). The start check in phase_margin_deg therefore accepts a lag of up to 160 degrees at the first frequency.
