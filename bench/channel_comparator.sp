* channel model rerun: trip points of the window comparator on a staircase
.param stair=1m

* SUPPLIES AND BIAS
Vavdd avdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Xbias avdd 0 isens_a isens_b ib_pre ib_int ib_cmp vcm vrefp vrefn vthp vthn bias
XRsens_a isens_a 0 0 rhigh w=1u l=73.5u b=0
XRsens_b isens_b 0 0 rhigh w=1u l=73.5u b=0
XMpre ib_pre ib_pre avdd avdd sg13_hv_pmos w=2u l=2u ng=1
XMint ib_int ib_int avdd avdd sg13_hv_pmos w=2u l=2u ng=1

* CLOCK AND RESET
* p2 at avdd levels, 20 us a period, so each step of vint gets one decision; the
* script writes the sources
.include comparator_clock.inc
XRp2 p2_s p2 0 rppd w=1u l=7.7u b=0
XRrst rst_s rst 0 rppd w=1u l=7.7u b=0

* INPUT
* steps of vint in mid-p2, from the script, through the integrator's output impedance
.include comparator_stair.inc
XRvint vint_s vint 0 rppd w=1u l=7.7u b=0
XCvint vint 0 cparasitic c=20f

* COMPARATOR
Xcmp vint vthp vthn p2 rst up_h down_h up down ib_cmp avdd dvdd 0 window_comparator
XCup up 0 cparasitic c=25f
XCdown down 0 cparasitic c=25f

* The trip points moved by up to 20 mV with the solver's step at the latch's
* evaluation, so the run takes the channel bench's trtol and maximum step.
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(p2) v(up_h) v(down_h) v(vint) v(vcm)
tran 1u 0.92m 0 10u uic
let p2 = v(p2)
let up = v(up_h)
let down = v(down_h)
let vint = v(vint)
let vcm = v(vcm)
wrdata comparator.txt p2 up down vint vcm
.endc
.end
