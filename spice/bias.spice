.subckt bias avdd vss isens_a isens_b ib_pre ib_int ib_cmp vcm vrefp vrefn vthp vthn
* Stand-in for the bias block, for preamplifier runs only. Ideal sources are
* used here and the block is replaced by the real one at integration.

* SENSOR SOURCES
Isens_a avdd isens_a dc 10u
Isens_b avdd isens_b dc 10u

* BIAS SINKS
Ipre ib_pre vss dc 2u
Iint ib_int vss dc 2u
Icmp ib_cmp vss dc 2u

* LADDER TAPS
* Each tap has the high source impedance of the real rhigh ladder.
Ecm cm_ideal vss avdd vss 0.5
Rcm cm_ideal vcm 50k
Ccm vcm vss 10p
Erp rp_ideal vss avdd vss 0.575
Rrp rp_ideal vrefp 50k
Crp vrefp vss 10p
Ern rn_ideal vss avdd vss 0.425
Rrn rn_ideal vrefn 50k
Crn vrefn vss 10p
Etp tp_ideal vss avdd vss 0.56
Rtp tp_ideal vthp 50k
Ctp vthp vss 10p
Etn tn_ideal vss avdd vss 0.44
Rtn tn_ideal vthn 50k
Ctn vthn vss 10p
.ends bias
