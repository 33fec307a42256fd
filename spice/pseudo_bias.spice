.subckt pseudo_bias itune vcm vgs avdd vss vfp
* The legs run on about 90 fA a device, so the benches that measure them
* (preamp_ac, preamp_noise, preamp_thd) set abstol to 1e-15.

* TUNING DIVIDER
* 10 unit devices share itune, one feeds the replica and the rest the mirrors.
* The replica then runs at 100 pA, so the loop settles in about a millisecond.
* Both drain groups sit near 0.5 V, so the split is not skewed by DIBL.
XDout vgs vcm itune itune sg13_hv_pmos w=0.3u l=20u ng=1
XDdump dump vcm itune itune sg13_hv_pmos w=0.3u l=20u ng=1 m=9
XC1 itune vss cparasitic c=20f                                 ; wire

* FOLLOWER SUPPLY
* 0.9 nA of dump current, mirrored up ten times into vfp; each follower then
* gets 4.5 nA, far above the replica's 100 pA and the off switches' leakage.
XNin dump dump vss vss sg13_hv_nmos w=1u l=10u ng=1
XNmir vfp dump vss vss sg13_hv_nmos w=10u l=10u ng=1
XPfp vfp vfp avdd avdd sg13_hv_pmos w=2u l=10u ng=1

* REPLICA SECTION
* 1100 unit devices in eleven groups, diode-connected through the follower
* shift, take itune/10, so each carries itune/11000 as a leg device does.
XR1 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1 m=100
XR2 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1 m=100
XR3 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1 m=100
XR4 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1 m=100
XR5 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1 m=100
XR6 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1 m=100
XR7 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1 m=100
XR8 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1 m=100
XR9 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1 m=100
XR10 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1 m=100
XR11 gate gate vgs vgs sg13_hv_pmos w=0.3u l=20u ng=1 m=100

* REPLICA FOLLOWER
XFsrc shift vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFfol vss vgs shift shift sg13_hv_pmos w=4u l=1u ng=1
XFdio gate gate shift shift sg13_hv_pmos w=0.3u l=20u ng=1
XFsnk gate vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XCv vgs vss cap_cmim w=11.55u l=11.55u                         ; loop pole
.ends pseudo_bias
