.subckt pseudo_bias itune vcm vgs avdd vss vfp
* The replica loop settles on currents near 1 pA, so every deck that holds
* this block needs abstol of 1e-16 or below.

* TUNING DIVIDER
* 1000 unit devices share itune, one feeds the replica and the rest the mirrors.
* Both drain groups sit near 0.5 V, so the split is not skewed by DIBL.
XDout vgs vcm itune itune sg13_hv_pmos w=0.3u l=20u ng=1
XDdump dump vcm itune itune sg13_hv_pmos w=0.3u l=20u ng=1 m=999
XC1 itune vss cparasitic c=20f                                 ; wire

* FOLLOWER SUPPLY
* About 1 nA of dump current sets vfp; each follower then gets 0.5 nA.
XNin dump dump vss vss sg13_hv_nmos w=1u l=10u ng=1
XNmir vfp dump vss vss sg13_hv_nmos w=1u l=10u ng=1
XPfp vfp vfp avdd avdd sg13_hv_pmos w=2u l=10u ng=1

* REPLICA SECTION
* Eleven unit devices, diode-connected through the follower shift, take
* itune/1000, so each carries itune/11000. The sink gate is the loop node:
* too little replica current lifts vgs, which deepens the shift.
XR1 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1
XR2 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1
XR3 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1
XR4 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1
XR5 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1
XR6 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1
XR7 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1
XR8 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1
XR9 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1
XR10 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1
XR11 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1

* REPLICA FOLLOWER
XFsrc shift vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFfol vss vgs shift shift sg13_hv_pmos w=4u l=1u ng=1
XFdio gate gate shift shift sg13_hv_pmos w=0.3u l=20u ng=1
XFsnk gate vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XCv vgs vss cap_cmim w=11.55u l=11.55u                         ; loop pole
.ends pseudo_bias
