* SUPPLY AND BIAS
* The transient benches start from zero supply with uic and hold init high
* for the first 2 ms, as at power-up; the other analyses take the DC values.
Vdd avdd 0 dc {vdd} pwl(0 0 10u {vdd})
Xbias avdd 0 ina inb ib_pre ib_int ib_cmp vcm vrefp vrefn vthp vthn bias
XPint ib_int ib_int avdd avdd sg13_hv_pmos w=4u l=4u ng=1
XPcmp ib_cmp ib_cmp avdd avdd sg13_hv_pmos w=4u l=4u ng=1

* SENSORS
* The active sensor returns through the signal source, the blind one through
* its own zero source, which the common-mode bench drives
Rsens_a ina sig 100k
Rsens_b inb sigb 100k
Vblind sigb 0 dc 0 ac 0

* TUNING
Itune avdd itune dc 1n
Xpseudo itune vcm vgs avdd 0 vfp pseudo_bias

* STATIC PINS
* Driven through 10 kOhm of rppd
Vgain1 gain1_src 0 {gsel1*vdd}
Vgain0 gain0_src 0 {gsel0*vdd}
* A bench may set init_end and init_edge after this file. The edge comes in
* four pieces, as every clock edge of the channel bench does, because a
* straight 10 us ramp stopped the THD run at fast with a nan 3 us into it.
.param init_end=2m init_edge=10u init_fall={vdd-isel*vdd}
Vinit init_src 0 dc {isel*vdd} pwl(0 0 10u {vdd} {init_end} {vdd}
+ {init_end+init_edge/4} {vdd-init_fall/4} {init_end+init_edge/2} {vdd-init_fall/2}
+ {init_end+3*init_edge/4} {vdd-3*init_fall/4} {init_end+init_edge} {isel*vdd})
XRgain1 gain1_src gain1 0 rppd w=1u l=38u b=0
XRgain0 gain0_src gain0 0 rppd w=1u l=38u b=0
XRinit init_src init 0 rppd w=1u l=38u b=0

* DEVICE UNDER TEST
Xpre ina inb outp outn vgs vcm ib_pre gain1 gain0 init avdd 0 vfp preamp

* INTEGRATOR SAMPLING LOAD
* 5 units of 0.2 pF a side to vcm, plus wire
XCsp outp vcm cap_cmim w=25.82u l=25.82u
XCsn outn vcm cap_cmim w=25.82u l=25.82u
XWp outp 0 cparasitic c=20f
XWn outn 0 cparasitic c=20f
