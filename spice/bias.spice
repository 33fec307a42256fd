* stand-in for the bias block, ideal sources behind kit passives
.subckt bias avdd vss isens_a isens_b ib_pre ib_int ib_cmp vcm vrefp vrefn vthp vthn

* SENSOR CURRENTS
Isens_a avdd isens_a dc 10u
Isens_b avdd isens_b dc 10u

* BIAS SINKS
Ipre ib_pre vss dc 2u
Iint ib_int vss dc 2u
Icmp ib_cmp vss dc 2u

* LADDER
* each tap is an ideal fraction of avdd behind about 100 kOhm, decoupled by 20 pF
Ecm cm_s vss avdd vss 0.5
Erp rp_s vss avdd vss 0.575
Ern rn_s vss avdd vss 0.425
Etp tp_s vss avdd vss 0.56
Etn tn_s vss avdd vss 0.44
XRcm cm_s vcm vss rhigh w=1u l=73.5u b=0
XRrp rp_s vrefp vss rhigh w=1u l=73.5u b=0
XRrn rn_s vrefn vss rhigh w=1u l=73.5u b=0
XRtp tp_s vthp vss rhigh w=1u l=73.5u b=0
XRtn tn_s vthn vss rhigh w=1u l=73.5u b=0
XCcm vcm vss cap_cmim w=115.5u l=115.5u
XCrp vrefp vss cap_cmim w=115.5u l=115.5u
XCrn vrefn vss cap_cmim w=115.5u l=115.5u
XCtp vthp vss cap_cmim w=115.5u l=115.5u
XCtn vthn vss cap_cmim w=115.5u l=115.5u
.ends bias
