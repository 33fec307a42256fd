* channel model rerun: DC gain of the integrator's OTA, which sets the integrator's leak

* SUPPLY AND BIAS
* The bias block's ib_int pin sinks 2 uA. A DC sweep can't start the block's
* self-biased reference, so a 2 uA sink stands in for the pin here.
Vavdd avdd 0 {vdd}
Iint ib_int 0 2u
Vcm vcm 0 {vdd/2}
Vsum sum vcm 0

* OTA
* loaded as in the integrator, by its wire and the comparator inputs
Xota vcm sum vint ib_int avdd 0 integrator_ota
XCw_vint vint 0 cparasitic c=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vsum -5m 5m 2u
let vsum = v(sum)
let vint = v(vint)
let vcm = v(vcm)
wrdata ota.txt vsum vint vcm
.endc
.end
