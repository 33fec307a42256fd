# Known-answer case of the counter bench read 101 instead of 192

The first known-answer case drove up from a forked loop at clk falling, while the random decision process kept running on the same edge with a negative density. The two processes raced, down was asserted half of the time, and ref changes that landed after the falling edge shifted up by one sample. The count came out as 101 against 192 (and -97 against -192).

The decision process now stands aside while a `follow` mode is set, and in that mode up (or down) follows ref continuously. Up is then exactly the raw ref at every sampling edge. The sign lags the raw ref by three samples (two synchroniser stages and the edge register, since the detecting edge's sample still counts for the old half), which gives 2 (97 - 3) = 188.
