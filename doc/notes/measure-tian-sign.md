# Tian probe sign

The first tian_loop_gain returned minus the return ratio, and its test deck was a positive-feedback loop, so the test passed while every real negative-feedback loop was refused. The function now returns the return ratio T, positive at low frequency for negative feedback, and the test loop is negative feedback. phase_margin_deg also refuses a margin outside -180 to 180 degrees, which a rising phase (a right-half-plane pole or a probe fault) gives.

The check on positive feedback first looked at the sign of the real part at the first frequency. A loop whose dominant pole lies below that frequency starts near -90 degrees, and the CMFB loop starts at -127 degrees, so a sound loop was refused. The check now asks for a phase lag of 0 to 160 degrees at the first frequency, which still refuses the +90 and 180 degrees that positive feedback gives.
