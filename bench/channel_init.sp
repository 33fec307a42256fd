* channel model rerun: the preamp's output at the init release, loaded by the integrator's sampling
.include $ROOT/spice/preamp.spice

* SUPPLIES AND BIAS
* Separate supply branches for the phase generator and the integrator, as in the
* modulator bench: on one avdd node this deck stopped at 2.5 us with timestep too
* small at the bias block's start-up node.
Vavdd avdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Vpg avdd avdd_pg 0
Vint avdd avdd_int 0
Xbias avdd 0 ina inb ib_pre ib_int ib_cmp vcm vrefp vrefn vthp vthn bias
* the comparators' bias output, with no comparator here, into a diode as in the preamp rerun
XPcmp ib_cmp ib_cmp avdd avdd sg13_hv_pmos w=2u l=2u ng=1

* SENSORS
* at rest: the channel's step comes at 1.0 ms, where this run ends
Rsense_a ina sense_a 100k
Vsense_a sense_a 0 0
Rsense_b inb sense_b 100k
Vsense_b sense_b 0 0

* TUNING AND STATIC PINS
* 40 dB, init high for the first 0.4 ms and falling in four pieces, as in the channel bench
Itune 0 itune 1n
Xtune itune vcm vgs avdd 0 vfp pseudo_bias
XRgain1 gain1 0 0 rppd w=1u l=38u b=0
XRgain0 gain0 0 0 rppd w=1u l=38u b=0
Vinit init_source 0 pwl(0 0 10u {vdd} 0.4m {vdd} 0.400025m {0.75*vdd} 0.40005m {0.5*vdd} 0.400075m {0.25*vdd} 0.4001m 0)
XRinit init_source init 0 rppd w=1u l=38u b=0

* CLOCK AND RESET
* clk first rises at 0.25 ms and rst_n at 0.5 ms, each edge in four pieces as in
* the channel bench; the script writes the sources
.include init_clock.inc
XRclk clk_source clk 0 rppd w=1u l=3.6u b=0
XRrst rst_source rst_n 0 rppd w=1u l=3.6u b=0
* chop stays low, through the source resistance of the other static pins
Vchop chop_source 0 0
XRchop chop_source chop 0 rppd w=1u l=3.6u b=0

* PREAMPLIFIER AND INTEGRATOR
* When init falls, Cs hangs on one output and not on the other, so the release
* leaves a differential offset that the preamp alone does not show. up_h and
* down_h stay low: before 1.0 ms the channel's residue stays inside the window.
Xpre ina inb outp outn vgs vcm ib_pre gain1 gain0 init avdd 0 vfp preamp
Xphase clk rst_n chop p1 p1b p1d p1db p2 p2b p2d p2db rst rstb cn cnb cf cfb avdd_pg dvdd 0 phase_generator
Xint outp outn vint vcm vrefp vrefn 0 0 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb cn cnb cf cfb ib_int avdd_int 0 integrator
XWp outp 0 cparasitic c=30f
XWn outn 0 cparasitic c=30f

* the channel bench's options
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 1u 1m 0 10u uic
let output = v(outp) - v(outn)
linearize output
wrdata init.txt output
.endc
.end
