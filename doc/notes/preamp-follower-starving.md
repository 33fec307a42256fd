# Leg followers starved at slow

With the replica loop given gain, the power-up transient at slow went into a limit cycle of about 220 us. The operating point showed each leg follower's sink at 4.5 nA out of a 4.7 nA source, so the follower ran on 0.2 nA. The leg's Vsg then moves with vgs about 25 times as much as at tt (where the sink took half the source current), and the follower's own node slows down in proportion.

The cause is the spread of the shift that the follower must give: the leg's Vsg is 0.10 V at fast and 0.39 V at slow, while the follower's Vsg tracks its own threshold. We widened the follower to 24/1 um and raised its source to about 23 nA (1/3 um from the vfp mirror), so the sink takes about half the source current at slow, a sixth at tt and under 1% at fast. The loop's phase margin is now 45 to 70 degrees over the corners (loop gain from an AC run of pseudo_bias with twelve leg followers, loop broken at the pair's input).
