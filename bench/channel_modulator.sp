* channel model rerun: the modulator's input gain and pulse step at one static input
.param input={0.25*0.06*vdd}

* SUPPLIES
* The modulator bench's supply branches are kept, because at slow the same
* blocks on one avdd node stopped with timestep too small at clk at 32 us.
Vavdd avdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Vpg avdd avdd_pg 0
Vint avdd avdd_int 0
Vcmp avdd avdd_cmp 0

* CLOCK AND RESET
* clk first rises at 252.5 us and rst_n at 100 us, each edge in four pieces as in
* the channel bench; the script writes the sources
.include modulator_clock.inc
XRclk clk_s clk 0 rppd w=1u l=7.7u b=0
XRrst rst_s rst_n 0 rppd w=1u l=7.7u b=0
Vchop chop_s 0 0
XRchop chop_s chop 0 rppd w=1u l=7.7u b=0

* INPUT
* a quarter of full scale, near the channel's own level, through the preamp's output impedance
Vinp inp_s 0 {vdd/2+input/2}
Vinn inn_s 0 {vdd/2-input/2}
XRinp inp_s inp 0 rppd w=1u l=7.7u b=0
XRinn inn_s inn 0 rppd w=1u l=7.7u b=0

* BIAS
Xbias avdd 0 isens_a isens_b ib_pre ib_int ib_cmp vcm vrefp vrefn vthp vthn bias
XRsens_a isens_a 0 0 rhigh w=1u l=73.5u b=0
XRsens_b isens_b 0 0 rhigh w=1u l=73.5u b=0
XMpre ib_pre ib_pre avdd avdd sg13_hv_pmos w=2u l=2u ng=1

* MODULATOR
Xphase clk rst_n chop p1 p1b p1d p1db p2 p2b p2d p2db rst rstb cn cnb cf cfb avdd_pg dvdd 0 phase_generator
Xint inp inn vint vcm vrefp vrefn up_h down_h p1 p1b p1d p1db p2 p2b p2d p2db rst rstb cn cnb cf cfb ib_int avdd_int 0 integrator
Xcmp vint vthp vthn p2 rst up_h down_h up down ib_cmp avdd_cmp dvdd 0 window_comparator

* COUNTER LOAD
XCup_ff up 0 cparasitic c=5f
XCup_w up 0 cparasitic c=20f
XCdn_ff down 0 cparasitic c=5f
XCdn_w down 0 cparasitic c=20f

.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clk) v(up) v(down) v(vint) v(vcm) v(inp) v(inn)
tran 5u 4.2525m 0 10u uic
let clk = v(clk)
let up = v(up)
let down = v(down)
let vint = v(vint)
let vcm = v(vcm)
let vdiff = v(inp) - v(inn)
wrdata modulator.txt clk up down vint vcm vdiff
.endc
.end
