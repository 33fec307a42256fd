* channel model rerun: sensor currents, preamp gain and high-pass corner from the channel's own step
.include $ROOT/spice/preamp.spice

* SUPPLY AND BIAS
Vavdd avdd 0 pwl(0 0 10u {vdd})
Xbias avdd 0 ina inb ib_pre ib_int ib_cmp vcm vrefp vrefn vthp vthn bias
XPint ib_int ib_int avdd avdd sg13_hv_pmos w=2u l=2u ng=1
XPcmp ib_cmp ib_cmp avdd avdd sg13_hv_pmos w=2u l=2u ng=1

* SENSORS
* As in the channel bench, the active sensor steps by depth at 1.0 ms. The
* script runs the deck at depth 0 too and takes the difference, so the drift
* of the released legs drops out of the step.
Rsense_a ina sense_a r='100k*(1+depth*v(modulation))'
Vsense_a sense_a 0 0
Rsense_b inb sense_b 100k
Vsense_b sense_b 0 0
Vmodulation modulation 0 pwl(0 0 1m 0 1.000025m 0.25 1.00005m 0.5 1.000075m 0.75 1.0001m 1)

* TUNING AND STATIC PINS
* 40 dB, init high for the first 0.4 ms, as in the channel bench
Itune 0 itune 1n
Xtune itune vcm vgs avdd 0 vfp pseudo_bias
XRgain1 gain1 0 0 rppd w=1u l=38u b=0
XRgain0 gain0 0 0 rppd w=1u l=38u b=0
Vinit init_source 0 pwl(0 0 10u {vdd} 0.4m {vdd} 0.400025m {0.75*vdd} 0.40005m {0.5*vdd} 0.400075m {0.25*vdd} 0.4001m 0)
XRinit init_source init 0 rppd w=1u l=38u b=0

* PREAMPLIFIER
* loaded by the integrator's Cs on each side and the channel's wires
Xpre ina inb outp outn vgs vcm ib_pre gain1 gain0 init avdd 0 vfp preamp
XCsp outp vcm cap_cmim w=25.82u l=25.82u
XCsn outn vcm cap_cmim w=25.82u l=25.82u
XWp outp 0 cparasitic c=30f
XWn outn 0 cparasitic c=30f

* The channel bench's options, not the preamp benches' tight abstol, so that
* the legs here behave as they do in the channel run. The 25 us step passed every
* corner in the leg bias start-up runs.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ina) v(inb) v(outp) v(outn) i(vsense_a) i(vsense_b)
tran 10u 51m 0 25u uic
let input = v(ina) - v(inb)
let output = v(outp) - v(outn)
let isens_a = i(vsense_a)
let isens_b = i(vsense_b)
linearize input output isens_a isens_b
wrdata preamp.txt input output isens_a isens_b
.endc
.end
