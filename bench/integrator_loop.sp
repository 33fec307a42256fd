* integrator OTA loop gain in p2, broken at its output by a Tian probe
.include $ROOT/spice/integrator.spice

* SUPPLIES
* The ramps serve the power-up run that gives the operating point its start
Vavdd avdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vdvdd dvdd 0 dc {dvdd} pwl(0 0 10u {dvdd})
Von on 0 dc {vdd} pwl(0 0 10u {vdd})

* BIAS
Xbias avdd 0 isens_a isens_b ib_pre ib_int ib_cmp vcm vrefp vrefn vthp vthn bias
XRsens_a isens_a 0 0 rhigh w=1u l=73.5u b=0
XRsens_b isens_b 0 0 rhigh w=1u l=73.5u b=0
XMpre ib_pre ib_pre avdd avdd sg13_hv_pmos w=2u l=2u ng=1

* OTA AND PROBE
Xota vcm sum drive ib_int avdd 0 integrator_ota
Vprobe vint drive dc 0 ac 0
Iprobe 0 vint dc 0 ac 0

* P2 NETWORK
* the integrator's own devices in p2 with the orientation normal, switches held closed
XCw_sum sum 0 cparasitic c=5f
XCw_vint vint 0 cparasitic c=20f
XCs cs_b cs_a cap_cmim w=11.55u l=11.55u m=5
XMs_p2n cs_a on inn 0 sg13_hv_nmos w=0.5u l=0.5u ng=1
XMs_p2p cs_a 0 inn avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMs_sum cs_b on sum 0 sg13_hv_nmos w=0.5u l=0.5u ng=1
XCref cr_b cr_a cap_cmim w=11.55u l=11.55u m=2
XMr_p2n cr_a on cr_2 0 sg13_hv_nmos w=0.5u l=0.5u ng=1
XMr_p2p cr_a 0 cr_2 avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMr2_zn cr_2 on vcm 0 sg13_hv_nmos w=0.5u l=0.5u ng=1
XMr2_zp cr_2 0 vcm avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMr_sum cr_b on sum 0 sg13_hv_nmos w=0.5u l=0.5u ng=1
XCint ci_a ci_b cap_cmim w=11.55u l=11.55u m=3
XMn_sum ci_a on sum 0 sg13_hv_nmos w=0.5u l=0.5u ng=1
XMn_outn ci_b on vint 0 sg13_hv_nmos w=0.5u l=0.5u ng=1
XMn_outp ci_b 0 vint avdd sg13_hv_pmos w=1u l=0.5u ng=1

* the input comes from the preamp, modelled by its 2 kOhm output impedance to vcm
XRinn inn vcm 0 rppd w=1u l=7.7u b=0

* DC PATH
* 1e13 Ohm sets the operating point, about 40 times the 2.7e11 Ohm of Cint at
* 1 Hz, the lowest frequency here. A weakly conducting NMOS served at tt and
* slow, but at fast it conducted enough to turn the loop's phase at 1 Hz.
Rdc vint sum 1e13

* COMPARATOR LOAD
Xcmp vint vthp vthn on 0 up_h down_h up down ib_cmp avdd dvdd 0 window_comparator
XCup up 0 cparasitic c=25f
XCdn down 0 cparasitic c=25f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* START FROM POWER-UP
* ngspice finds no operating point of the bias block here from a cold start.
* A 400 us power-up, its node voltages as .nodeset lines, and op converges at
* tt and fast. At slow it still fails, and the transient operating point, run
* for 4 ms from supplies without their ramps, gives the point instead.
tran 2u 400u 0 5u uic
wrnodev integrator_loop_nodes.txt
shell python3 $ROOT/bench/integrator_loop.py start run.sp integrator_loop_nodes.txt integrator_loop_start.sp
source integrator_loop_start.sp
optran 1 1 1 2u 4m 0
op
let vint_op = v(vint)
let sum_op = v(sum)
let vcm_op = v(vcm)
wrdata integrator_loop_op.txt vint_op sum_op vcm_op

alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 40 1 1g
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 1 1g
let v1 = ac1.v(vint)
let i1 = ac1.i(Vprobe)
let v2 = v(vint)
let i2 = i(Vprobe)
wrdata integrator_loop.txt v1 i1 v2 i2
.endc
.end
