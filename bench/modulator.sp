* modulator linearity: seven static inputs, 43 clock periods each, counted by bench/modulator.py
.param fs={0.06*vdd}

* SUPPLIES
* ramped from zero under reset, so the run needs no operating point
Vavdd avdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Vpg avdd avdd_pg 0
Vint avdd avdd_int 0
Vcmp avdd avdd_cmp 0

* CLOCK, RESET AND CHOP
* written out edge by edge, each 100 ns edge in four pieces, as in the channel bench
.include $ROOT/bench/modulator_sources.inc
* Source impedances are ideal 2 kOhm resistors. The kit's rppd model in their
* place turned clk into nan during the supply ramp at ss with bcs passives.
Rclk clk_s clk 2k
Rrst rst_s rst_n 2k
Vchop chop_s 0 0
Rchop chop_s chop 2k

* INPUTS
* steps of 0.8/3 of full scale, changed in mid-p2, 43 periods apart
Vinp inp_s 0 pwl(0 {vdd/2-0.4*fs} 23.3775m {vdd/2-0.4*fs} 23.3785m {vdd/2-0.8*fs/3}
+ 44.8775m {vdd/2-0.8*fs/3} 44.8785m {vdd/2-0.4*fs/3} 66.3775m {vdd/2-0.4*fs/3} 66.3785m {vdd/2}
+ 87.8775m {vdd/2} 87.8785m {vdd/2+0.4*fs/3} 109.3775m {vdd/2+0.4*fs/3} 109.3785m {vdd/2+0.8*fs/3}
+ 130.8775m {vdd/2+0.8*fs/3} 130.8785m {vdd/2+0.4*fs})
Vinn inn_s 0 pwl(0 {vdd/2+0.4*fs} 23.3775m {vdd/2+0.4*fs} 23.3785m {vdd/2+0.8*fs/3}
+ 44.8775m {vdd/2+0.8*fs/3} 44.8785m {vdd/2+0.4*fs/3} 66.3775m {vdd/2+0.4*fs/3} 66.3785m {vdd/2}
+ 87.8775m {vdd/2} 87.8785m {vdd/2-0.4*fs/3} 109.3775m {vdd/2-0.4*fs/3} 109.3785m {vdd/2-0.8*fs/3}
+ 130.8775m {vdd/2-0.8*fs/3} 130.8785m {vdd/2-0.4*fs})
* preamp output impedance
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
* one flop input and its wire on each of up and down
XCup_ff up 0 cparasitic c=5f
XCup_w up 0 cparasitic c=20f
XCdn_ff down 0 cparasitic c=5f
XCdn_w down 0 cparasitic c=20f

* trtol=1, as in the channel bench, whose co-simulated counter sets it
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* steps at clk edges come down to a few ps, which wrdata's default digits would merge
set numdgt=15
save v(clk) v(up) v(down) v(vint) v(inp_s) v(inn_s) i(Vpg) i(Vint) i(Vcmp)
tran 5u 152.2625m 0 10u uic

* SUPPLY CHARGE AND OUTPUTS
* Written at the solver's own time points, not linearized: vint moves within 100 ns of a clk
* edge, and a coarse grid would mix the next transfer into the value read before the edge.
let charge_phase = integ(i(Vpg))
let charge_integrator = integ(i(Vint))
let charge_comparator = integ(i(Vcmp))
let clk = v(clk)
let up = v(up)
let down = v(down)
let vint = v(vint)
let vdiff = v(inp_s) - v(inn_s)
wrdata modulator.txt clk up down vint vdiff charge_phase charge_integrator charge_comparator
.endc
.end
