.subckt bias avdd vss isens_a isens_b ib_pre ib_int ib_cmp vcm vrefp vrefn vthp vthn

* START-UP
* Long pull-up, 0.2 uA left once the core runs
XMSP sense vss avdd avdd sg13_hv_pmos w=0.5u l=200u ng=1
* Detector must sink several times the pull-up at the core's Vgs, or the kick stays on
XMSD sense ptat vss vss sg13_hv_nmos w=40u l=1u ng=4
XMSK pgate sense ptat vss sg13_hv_nmos w=2u l=1u ng=1
* About 0.1 pF, so sense is no longer a node of a few fF between a 0.2 uA pull-up
* and a wide detector. Runs stopped there with timestep too small at the first
* time point and at init edges; the kick still ends within 2 us of start-up.
XCS sense vss cap_cmim w=8u l=8u

* BETA MULTIPLIER CORE
* Weak inversion, 1 uA a branch, so that the core current is PTAT over R1
XMP1 ptat pgate avdd avdd sg13_hv_pmos w=4u l=10u ng=1
XMP2 pgate pgate avdd avdd sg13_hv_pmos w=4u l=10u ng=1
XMN1 ptat ptat vss vss sg13_hv_nmos w=20u l=2u ng=2
XMN2 pgate ptat degen vss sg13_hv_nmos w=160u l=2u ng=16
XR1 degen vss vss rppd w=2u l=460u b=0

* CTAT BRANCH
* Vgs of a core replica forced across R2 by a follower. With about one third
* PTAT share in the replica the sum is flat in temperature at tt.
XMP3 sensed pgate avdd avdd sg13_hv_pmos w=4u l=10u ng=1
XMNC sensed vgs vss vss sg13_hv_nmos w=20u l=2u ng=2
XMNF vcp sensed vgs vss sg13_hv_nmos w=20u l=2u ng=2
XR2 vgs vss vss rppd w=1u l=1760u b=0
* dominant pole of the follower loop
XCC sensed vss cap_cmim w=36.5u l=36.5u

* SENSOR REPLICA
* One fifth of a sensor source, fed the PTAT share plus the CTAT current.
* RC sets the source device's Vsd to about 0.4 V (high-swing cascode).
XMNP vcp ptat vss vss sg13_hv_nmos w=12.8u l=2u ng=2
XRC vgp vcp vss rppd w=1u l=400u b=0
XMCR vgp vcp drain_r drain_r sg13_hv_pmos w=10u l=2u ng=1
XMPR drain_r vgp source_r source_r sg13_hv_pmos w=40u l=45u ng=2
XRR avdd source_r vss rppd w=1u l=1540u b=0
XCG avdd vgp cap_cmim w=36.5u l=36.5u
XCK avdd vcp cap_cmim w=36.5u l=36.5u

* SENSOR SOURCES
* 80 kOhm, 5 um wide, and 9000 um2 PMOS for the flicker budget. With degeneration
* the PMOS gate noise reaches the sensor as vn/R, so only area lowers it.
XRA avdd source_a vss rppd w=5u l=1540u b=0
XMPA drain_a vgp source_a source_a sg13_hv_pmos w=200u l=45u ng=10
XMCA isens_a vcp drain_a drain_a sg13_hv_pmos w=50u l=2u ng=5
XRB avdd source_b vss rppd w=5u l=1540u b=0
XMPB drain_b vgp source_b source_b sg13_hv_pmos w=200u l=45u ng=10
XMCB isens_b vcp drain_b drain_b sg13_hv_pmos w=50u l=2u ng=5

* BIAS CURRENT SINKS
* Second replica into an NMOS diode, 2 uA, mirrored 1:1 to each pin
XRI avdd source_i vss rppd w=1u l=1540u b=0
XMPI drain_i vgp source_i source_i sg13_hv_pmos w=40u l=45u ng=2
XMCI nbias vcp drain_i drain_i sg13_hv_pmos w=10u l=2u ng=1
XMNB nbias nbias vss vss sg13_hv_nmos w=4u l=10u ng=1
XMNO1 ib_pre nbias vss vss sg13_hv_nmos w=4u l=10u ng=1
XMNO2 ib_int nbias vss vss sg13_hv_nmos w=4u l=10u ng=1
XMNO3 ib_cmp nbias vss vss sg13_hv_nmos w=4u l=10u ng=1

* REFERENCE LADDER
* rhigh, 4 uA at 3.3 V, tap steps in units of 0.005 avdd (85 3 12 12 3 85).
* At 1 uA vcm was still 43 mV low at slow when init fell at 0.4 ms, and the
* summing nodes kept that level while the outputs followed vcm; at 4 uA vcm
* settles within 0.2 ms.
XL1 vrefn vss vss rhigh w=1u l=247.5u b=0
XL2 vthn vrefn vss rhigh w=1u l=8.75u b=0
XL3 vcm vthn vss rhigh w=1u l=35u b=0
XL4 vthp vcm vss rhigh w=1u l=35u b=0
XL5 vrefp vthp vss rhigh w=1u l=8.75u b=0
XL6 avdd vrefp vss rhigh w=1u l=247.5u b=0
* 20 pF each
XDRN vrefn vss cap_cmim w=115.5u l=115.5u
XDTN vthn vss cap_cmim w=115.5u l=115.5u
XDCM vcm vss cap_cmim w=115.5u l=115.5u
XDTP vthp vss cap_cmim w=115.5u l=115.5u
XDRP vrefp vss cap_cmim w=115.5u l=115.5u

* WIRE
XWG vgp vss cparasitic c=20f
XWK vcp vss cparasitic c=20f
XWA isens_a vss cparasitic c=20f
XWB isens_b vss cparasitic c=20f

.ends bias
