# Tian probe sign

The first tian_loop_gain returned minus the return ratio, and its test deck was a positive-feedback loop, so the test passed while every real negative-feedback loop was refused. The function now returns the return ratio T, positive at low frequency for negative feedback, and the test loop is negative feedback. phase_margin_deg also refuses a margin outside -180 to 180 degrees, which a rising phase (a right-half-plane pole or a probe fault) gives.
