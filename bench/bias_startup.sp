* bias block start-up from a 10 us supply ramp

* SUPPLY RAMP
Vsupply supply 0 pwl(0 0 10u {vdd})
XRS supply avdd 0 rppd w=10u l=3.85u b=0
* same ramp for the users' diode loads, so that the block's own current can be read
Vload load_supply 0 pwl(0 0 10u {vdd})
XRL load_supply load 0 rppd w=10u l=3.85u b=0

XB avdd 0 isens_a isens_b ib_pre ib_int ib_cmp vcm vrefp vrefn vthp vthn bias

* SENSORS
Rsens_a isens_a 0 100k
Rsens_b isens_b 0 100k

* USER BLOCK INPUTS
XDPRE ib_pre ib_pre load load sg13_hv_pmos w=4u l=4u ng=1
XDINT ib_int ib_int load load sg13_hv_pmos w=4u l=4u ng=1
XDCMP ib_cmp ib_cmp load load sg13_hv_pmos w=4u l=4u ng=1

* LADDER LOADS
XCVCM vcm 0 cap_cmim w=18.3u l=18.3u
XCRP vrefp 0 cap_cmim w=18.3u l=18.3u
XCRN vrefn 0 cap_cmim w=18.3u l=18.3u
XCTP vthp 0 cap_cmim w=18.3u l=18.3u
XCTN vthn 0 cap_cmim w=18.3u l=18.3u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(avdd) v(isens_a) v(isens_b) v(vcm) v(vrefp) v(vrefn) v(vthp) v(vthn) i(vsupply) i(vload)
tran 0.2u 1m 0 1u
let isens_a = v(isens_a)/100e3
let isens_b = v(isens_b)/100e3
let isupply = -i(vsupply)
let iload = -i(vload)
wrdata bias_startup.txt isens_a isens_b isupply iload v(avdd) v(vcm) v(vrefp) v(vrefn) v(vthp) v(vthn)

* LONG STEP
* Power-up again with a 20 us maximum step, as the whole-channel run is to use.
* The block must reach the same currents without stopping.
tran 20u 5m 0 20u
let isens_a = v(isens_a)/100e3
let isens_b = v(isens_b)/100e3
wrdata bias_startup_long.txt isens_a isens_b
.endc
.end
