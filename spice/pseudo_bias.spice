.subckt pseudo_bias itune vcm vgs avdd vss vfp
* The legs run on about 90 fA a device, so the benches that measure them
* (preamp_ac, preamp_noise, preamp_thd) set abstol to 1e-15.

* TUNING DIVIDER
* One share of itune sets the replica current, seven feed the follower supply
* and two pull up the start-up detector. Short units keep the itune node small,
* so it charges within 0.1 ms of power-up.
XDout ref vcm itune itune sg13_hv_pmos w=0.3u l=5u ng=1          ; itune/10
XDdump dump vcm itune itune sg13_hv_pmos w=0.3u l=5u ng=1 m=7
XDidle idle vcm itune itune sg13_hv_pmos w=0.3u l=5u ng=1 m=2
XC1 itune vss cparasitic c=20f                                 ; wire

* FOLLOWER SUPPLY
XNin dump dump vss vss sg13_hv_nmos w=1u l=10u ng=1
XNmir vfp dump vss vss sg13_hv_nmos w=8u l=1u ng=1              ; about 25 nA, short to keep dump fast
XPfp vfp vfp avdd avdd sg13_hv_pmos w=4u l=10u ng=1             ; a 1u/3u follower source gets about 23 nA

* REFERENCE SINK
* Mirrors itune/10 down by ten to itune/100, the current of 110 units at the
* leg density. Small devices keep the ref node fast at 100 pA.
XNref ref ref vss vss sg13_hv_nmos w=0.3u l=3u ng=1 m=10
XNsink drain ref vss vss sg13_hv_nmos w=0.3u l=3u ng=1

* REPLICA SECTION
* Saturated with source and well on vcm, so each unit carries itune/11000. The
* drain sits 0.2 to 0.6 V below vcm, where its junction leaks about 2% at fast.
XR drain gate vcm vcm sg13_hv_pmos w=0.3u l=20u ng=1 m=110

* REPLICA FOLLOWER
* The leg follower twenty times over, so the 1.3 pF replica gate follows vgs
* well above the loop's crossover.
XFsrc shift vfp avdd avdd sg13_hv_pmos w=1u l=3u ng=1 m=20
XFfol vss vcm shift shift sg13_hv_pmos w=24u l=1u ng=4 m=20
XFdio gate gate shift shift sg13_hv_pmos w=0.3u l=20u ng=1 m=20
XFsnk gate vgs vss vss sg13_hv_nmos w=0.5u l=5u ng=1 m=20

* ERROR AMPLIFIER
* The drain node integrates the replica current against the reference. The pair
* steers the tail between the vgs diode and ground, so vgs falls as the drain
* rises. Crossover is 1.5 to 3 kHz with 45 to 70 degrees at the corners.
XNr level dump vss vss sg13_hv_nmos w=1u l=10u ng=1
XPr level level vcm vcm sg13_hv_pmos w=0.5u l=4u ng=1           ; level 0.4 to 0.6 V below vcm
XPtail tail vfp avdd avdd sg13_hv_pmos w=1u l=3u ng=1 m=8        ; about 180 nA
XP1 vgs drain tail tail sg13_hv_pmos w=1u l=1u ng=1
XP2 vss level tail tail sg13_hv_pmos w=1u l=1u ng=1
XNm vgs vgs vss vss sg13_hv_nmos w=0.5u l=5u ng=1 m=10          ; ten leg sinks

* START-UP ASSIST
* The replica drains couple the drain node up with vcm, and the reference alone
* takes a few hundred microseconds to pull it back, after which vgs jumped up
* within a microsecond and long-step runs stopped there. While vgs is idle (its
* sinks below 20 pA) the detector holds the drain node on vss instead, so vgs
* comes up with the follower supply and the loop settles from above.
XNd idle vgs vss vss sg13_hv_nmos w=0.5u l=5u ng=1 m=10
XNh drain idle vss vss sg13_hv_nmos w=0.3u l=5u ng=1           ; long, so it leaks under 0.1 pA when off
.ends pseudo_bias
