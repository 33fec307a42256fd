.subckt preamp ina inb outp outn vgs vcm ib_pre gain1 gain0 init avdd vss vfp
Xcore ina inb outp outn d1 d2 tail vgs vcm gain1 gain0 init avdd vss vfp preamp_core

* BIAS MIRROR
* Unit PMOS 4u/4u at 2 uA, so tail 4 uA, CMFB 2 uA a side, output stages 10 uA each
XPbias ib_pre ib_pre avdd avdd sg13_hv_pmos w=4u l=4u ng=1
XPtail tail ib_pre avdd avdd sg13_hv_pmos w=8u l=4u ng=2
XPcma ctaila ib_pre avdd avdd sg13_hv_pmos w=4u l=4u ng=1
XPcmb ctailb ib_pre avdd avdd sg13_hv_pmos w=4u l=4u ng=1
XP7a outp ib_pre avdd avdd sg13_hv_pmos w=20u l=4u ng=4
XP7b outn ib_pre avdd avdd sg13_hv_pmos w=20u l=4u ng=4

* FIRST-STAGE LOADS
* 100 um long at W/L 0.1: the load flicker referred to the input falls as 1/L.
* All four gates sit on the CMFB diode, which mirrors the share of the CMFB tail
* that the sensed side takes.
XN3a d1 vc vss vss sg13_hv_nmos w=10u l=100u ng=1
XN3b d1 vc vss vss sg13_hv_nmos w=10u l=100u ng=1
XN4a d2 vc vss vss sg13_hv_nmos w=10u l=100u ng=1
XN4b d2 vc vss vss sg13_hv_nmos w=10u l=100u ng=1

* OUTPUT STAGE
* 10 uA a side against the PMOS sources; W/L 1 puts its Vgs, and so d1 and d2,
* near 1 V, inside the loads' headroom
XN6a outp d1 vss vss sg13_hv_nmos w=10u l=10u ng=2
XN6b outn d2 vss vss sg13_hv_nmos w=10u l=10u ng=2

* MILLER COMPENSATION
* 6 pF a side with a nulling resistor above 1/gm of the output stage
XRza d1 za vss rppd w=1u l=96u b=0
XRzb d2 zb vss rppd w=1u l=96u b=0
XCca za outp cap_cmim w=63.2u l=63.2u
XCcb zb outn cap_cmim w=63.2u l=63.2u

* INIT COMPENSATION
* While init is high the feedback factor is near 1 and the load includes CA,
* so a second Miller capacitor is switched in. Otherwise it is shorted.
XNib initb init vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XPib initb init avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XSia za init qa vss sg13_hv_nmos w=4u l=0.5u ng=1
XSib zb init qb vss sg13_hv_nmos w=4u l=0.5u ng=1
XSsa qa initb outp vss sg13_hv_nmos w=1u l=0.5u ng=1
XSsb qb initb outn vss sg13_hv_nmos w=1u l=0.5u ng=1
XCia qa outp cap_cmim w=63.2u l=63.2u
XCib qb outn cap_cmim w=63.2u l=63.2u

* COMMON-MODE FEEDBACK
* rhigh sense at 1 MOhm a side, bypassed for speed. The 10/2 pair compares the
* sense with vcm, and the diode matches one side's loads in W/L.
XRsa outp cms vss rhigh w=0.5u l=368u b=0
XRsb outn cms vss rhigh w=0.5u l=368u b=0
XCsa cms outp cap_cmim w=11.55u l=11.55u
XCsb cms outn cap_cmim w=11.55u l=11.55u
XPc1 vc cms ctaila ctaila sg13_hv_pmos w=10u l=2u ng=2
XPc2 vss vcm ctailb ctailb sg13_hv_pmos w=10u l=2u ng=2

* The diode and the four load gates put about 19 pF on vc, a pole near 75 kHz,
* so the pair is degenerated to a tenth of its 21 uS. Split tails keep the
* resistor free of DC, so it costs no headroom at 3.0 V.
XRcm ctaila ctailb vss rhigh w=0.5u l=368u b=0                  ; about 1 MOhm
XNc1 vc vc vss vss sg13_hv_nmos w=20u l=100u ng=2
.ends preamp
