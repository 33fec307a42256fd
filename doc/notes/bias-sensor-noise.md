# Flicker noise of the sensor sources

With 3000 um2 source PMOS (100/30 um) the two sensor sources gave 273 nV/rtHz at tt and 317 nV/rtHz at fast, at 10 Hz, differential across the two sensor nodes. This came from a .noise run of the bias block with both 100 kOhm sensors noiseless. The budget allows about 190 nV/rtHz for both at fast.

The PMOS flicker dominates. With the rppd made an ideal noiseless resistor the figure hardly moved (262 nV at tt), and four times the PMOS area halved it. With 80 kOhm of degeneration the PMOS's gate-referred noise reaches the sensor as vn/R, so its gm does not help and only area (or a larger R) lowers it.

We kept 80 kOhm and made the source PMOS 200/45 um (9000 um2), with the replicas scaled to 40/45 um. The noise is now 149, 166 and 190 nV/rtHz at slow, tt and fast, and the currents moved by less than 0.1%.
