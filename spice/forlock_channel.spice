.subckt forlock_channel ina inb itune gain1 gain0 init clk rst_n chop up down avdd dvdd vss

* BIAS AND REFERENCES
Xbias avdd vss ina inb ib_pre ib_int ib_cmp vcm vrefp vrefn vthp vthn bias
Xtune itune vcm vgs avdd vss vfp pseudo_bias

* PREAMPLIFIER
Xpre ina inb outp outn vgs vcm ib_pre gain1 gain0 init avdd vss vfp preamp

* MODULATOR
Xphase clk rst_n chop p1 p1b p1d p1db p2 p2b p2d p2db rst rstb cn cnb cf cfb avdd dvdd vss phase_generator
Xint outp outn vint vcm vrefp vrefn up_h down_h p1 p1b p1d p1db p2 p2b p2d p2db rst rstb cn cnb cf cfb
+ ib_int avdd vss integrator
Xcmp vint vthp vthn p2 rst up_h down_h up down ib_cmp avdd dvdd vss window_comparator

* WIRE LOADS
* Long runs between blocks, 0.1 fF/um for Metal2 over substrate.
XCoutp outp vss cparasitic c=30f
XCoutn outn vss cparasitic c=30f
XCvcm vcm vss cparasitic c=60f
XCvrefp vrefp vss cparasitic c=30f
XCvrefn vrefn vss cparasitic c=30f
XCvthp vthp vss cparasitic c=20f
XCvthn vthn vss cparasitic c=20f
XCvint vint vss cparasitic c=15f
XCp1 p1 vss cparasitic c=20f
XCp2 p2 vss cparasitic c=20f
XCp1d p1d vss cparasitic c=20f
XCp2d p2d vss cparasitic c=20f
XCup up vss cparasitic c=10f
XCdown down vss cparasitic c=10f

.ends forlock_channel
