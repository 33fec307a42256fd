* PSEUDO-RESISTOR LEG
* Two balanced sections in series, each with gate and well following its
* midpoint. A group of CB units has as many unit devices in parallel, so fc does
* not move with the gain setting. A parked leg has its gates on avdd and every
* inner node reset to the plate, which sits on vcm. While init is high the same
* resets hold the inner nodes on the plate and the init switch holds the plate
* on the summing node.
.subckt preamp_leg a b vgs vfp en reset resetb avdd vss units=1
XA1 a g1 m1 m1 sg13_hv_pmos w=0.3u l=20u ng=1 m={units}       ; unit device
XA2 c g1 m1 m1 sg13_hv_pmos w=0.3u l=20u ng=1 m={units}
XB1 c g2 m2 m2 sg13_hv_pmos w=0.3u l=20u ng=1 m={units}
XB2 b g2 m2 m2 sg13_hv_pmos w=0.3u l=20u ng=1 m={units}

* FOLLOWERS
* The follower is wide so that it never starves: the sink takes about half the
* source current at slow, a sixth at tt and under 1% at fast.
XS1 x1 vfp avdd avdd sg13_hv_pmos w=1u l=3u ng=1               ; about 23 nA
XF1 vss m1 x1 x1 sg13_hv_pmos w=24u l=1u ng=4
XD1 g1 g1 x1 x1 sg13_hv_pmos w=0.3u l=20u ng=1                  ; unit device, tracks the leg
XK1 g1 vgs vss vss sg13_hv_nmos w=0.5u l=5u ng=1
XO1 g1 en avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XS2 x2 vfp avdd avdd sg13_hv_pmos w=1u l=3u ng=1
XF2 vss m2 x2 x2 sg13_hv_pmos w=24u l=1u ng=4
XD2 g2 g2 x2 x2 sg13_hv_pmos w=0.3u l=20u ng=1
XK2 g2 vgs vss vss sg13_hv_nmos w=0.5u l=5u ng=1
XO2 g2 en avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1

* INNER RESETS
* The inner nodes hold a few fF and settle through the leg's own 0.1 pA, so
* each switch has a dummy on its inner side, turned on after the switch turns
* off. In a power-up transient of one leg at tt, a dummy of a third of the switch
* width left 3 mV after 1 ms, against 22 mV with none. Gates in the core drive
* the reset lines, so their edges stay sharp whatever the init pin's edge.
* A transmission gate cancelled the charge better, but its PMOS junctions to
* an avdd well leaked 88 to 218 fA into each summing node at fast.
XR1 m1 reset b vss sg13_hv_nmos w=0.9u l=0.5u ng=1
XY1 m1 resetb m1 vss sg13_hv_nmos w=0.3u l=0.5u ng=1
XR2 c reset b vss sg13_hv_nmos w=0.9u l=0.5u ng=1
XY2 c resetb c vss sg13_hv_nmos w=0.3u l=0.5u ng=1
XR3 m2 reset b vss sg13_hv_nmos w=0.9u l=0.5u ng=1
XY3 m2 resetb m2 vss sg13_hv_nmos w=0.3u l=0.5u ng=1
.ends preamp_leg

.subckt preamp_core ina inb outp outn d1 d2 tail vgs vcm gain1 gain0 init avdd vss vfp

* INPUT PAIR
* 4000 um2 a device for flicker: about 130 nV/rtHz each at 10 Hz referred to
* the input, scaled by area from 162 at 2500 um2 in the last preamp_noise run.
* More area raises the noise gain through the pair's own capacitance.
XM1 d1 sa tail tail sg13_hv_pmos w=400u l=10u ng=10
XM2 d2 sb tail tail sg13_hv_pmos w=400u l=10u ng=10

* INPUT CAPACITORS
* 100 units of 0.2 pF in the common-centroid array with CB, top plate on the
* summing node, and one plate here (LVS merges the drawn units). Each kit unit
* has a 55 mOhm series resistor, so as 100 units they put 1.8 kS on the summing
* node, whose current sum then rounds off at about 0.5 pA, above the legs' 90 fA.
XCAa sa ina cap_cmim w=115.5u l=115.5u
XCAb sb inb cap_cmim w=115.5u l=115.5u

* GAIN DECODE
* Unit 1 is always in, unit 2 joins for 34 dB, units 3 to 5 for 26 dB. Each
* series stack has a holder on its inner node, driven by the input of the
* device above it, so that no node floats when both devices of the stack are off.
XGn1 park2 gain1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGn2 park2 gain0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp1 nor_mid gain1 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGp2 park2 gain0 nor_mid avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn18 nor_mid gain1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1       ; holds the stack node
XGn3 en2 park2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp3 en2 park2 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn4 park3 gain1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp4 park3 gain1 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn5 initb init vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp5 initb init avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn14 reset1 initb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp14 reset1 initb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn17 reset1b reset1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp17 reset1b reset1 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* INIT GATING
* A parked group keeps its init switch open. Its plate sits on vcm, and a closed
* switch would tie the outputs to vcm and drag the ladder down with them.
XGn6 init2 initb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1         ; init AND en2
XGn7 init2 park2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp6 init2_mid initb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGp7 init2 park2 init2_mid avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn19 init2_mid initb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGn8 init3 initb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1         ; init AND gain1
XGn9 init3 park3 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp8 init3_mid initb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGp9 init3 park3 init3_mid avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn20 init3_mid initb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* LEG RESET GATING
XGn10 reset2_mid initb vss vss sg13_hv_nmos w=1u l=0.5u ng=1     ; init OR park2
XGn11 reset2 en2 reset2_mid vss sg13_hv_nmos w=1u l=0.5u ng=1
XGp10 reset2 initb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGp11 reset2 en2 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGp18 reset2_mid initb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn12 reset3_mid initb vss vss sg13_hv_nmos w=1u l=0.5u ng=1     ; init OR park3
XGn13 reset3 gain1 reset3_mid vss sg13_hv_nmos w=1u l=0.5u ng=1
XGp12 reset3 initb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGp13 reset3 gain1 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGp19 reset3_mid initb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn15 reset2b reset2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp15 reset2b reset2 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn16 reset3b reset3 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp16 reset3b reset3 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* FEEDBACK UNITS, SIDE A
* Unit 1 keeps its output switch, held on, so that every group sees the same
* series switch. Units 3 to 5 share one plate and switches three times as wide.
XCBa1 sa pa1 cap_cmim w=11.55u l=11.55u
XCBa2 sa pa2 cap_cmim w=11.55u l=11.55u
XCBa3 sa pa3 cap_cmim w=11.55u l=11.55u
XCBa4 sa pa3 cap_cmim w=11.55u l=11.55u
XCBa5 sa pa3 cap_cmim w=11.55u l=11.55u
XSoa1n pa1 avdd outn vss sg13_hv_nmos w=2u l=0.5u ng=1
XSoa1p pa1 vss outn avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSoa2n pa2 en2 outn vss sg13_hv_nmos w=2u l=0.5u ng=1
XSoa2p pa2 park2 outn avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSca2n pa2 park2 vcm vss sg13_hv_nmos w=2u l=0.5u ng=1
XSca2p pa2 en2 vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSoa3n pa3 gain1 outn vss sg13_hv_nmos w=2u l=0.5u ng=1 m=3
XSoa3p pa3 park3 outn avdd sg13_hv_pmos w=4u l=0.5u ng=1 m=3
XSca3n pa3 park3 vcm vss sg13_hv_nmos w=2u l=0.5u ng=1 m=3
XSca3p pa3 gain1 vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1 m=3

* INIT SWITCHES, SIDE A
* The only junctions on the summing node besides the legs' own ends
XSia1 sa init pa1 vss sg13_hv_nmos w=2u l=0.5u ng=1
XSia2 sa init2 pa2 vss sg13_hv_nmos w=2u l=0.5u ng=1
XSia3 sa init3 pa3 vss sg13_hv_nmos w=2u l=0.5u ng=1

* LEGS, SIDE A
* The legs join the summing node through a short rppd. With their end devices
* on the 20 pF node itself, the transient solver left the leg current a few fA
* off at every step and the high-pass decay stalled.
XRla sa la vss rppd w=1u l=4u b=0                          ; about 1 kOhm
Xlega1 la pa1 vgs vfp avdd reset1 reset1b avdd vss preamp_leg units=1
Xlega2 la pa2 vgs vfp en2 reset2 reset2b avdd vss preamp_leg units=1
Xlega3 la pa3 vgs vfp gain1 reset3 reset3b avdd vss preamp_leg units=3

* FEEDBACK UNITS, SIDE B
XCBb1 sb pb1 cap_cmim w=11.55u l=11.55u
XCBb2 sb pb2 cap_cmim w=11.55u l=11.55u
XCBb3 sb pb3 cap_cmim w=11.55u l=11.55u
XCBb4 sb pb3 cap_cmim w=11.55u l=11.55u
XCBb5 sb pb3 cap_cmim w=11.55u l=11.55u
XSob1n pb1 avdd outp vss sg13_hv_nmos w=2u l=0.5u ng=1
XSob1p pb1 vss outp avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSob2n pb2 en2 outp vss sg13_hv_nmos w=2u l=0.5u ng=1
XSob2p pb2 park2 outp avdd sg13_hv_pmos w=4u l=0.5u ng=1
XScb2n pb2 park2 vcm vss sg13_hv_nmos w=2u l=0.5u ng=1
XScb2p pb2 en2 vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSob3n pb3 gain1 outp vss sg13_hv_nmos w=2u l=0.5u ng=1 m=3
XSob3p pb3 park3 outp avdd sg13_hv_pmos w=4u l=0.5u ng=1 m=3
XScb3n pb3 park3 vcm vss sg13_hv_nmos w=2u l=0.5u ng=1 m=3
XScb3p pb3 gain1 vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1 m=3

* INIT SWITCHES, SIDE B
XSib1 sb init pb1 vss sg13_hv_nmos w=2u l=0.5u ng=1
XSib2 sb init2 pb2 vss sg13_hv_nmos w=2u l=0.5u ng=1
XSib3 sb init3 pb3 vss sg13_hv_nmos w=2u l=0.5u ng=1

* LEGS, SIDE B
XRlb sb lb vss rppd w=1u l=4u b=0
Xlegb1 lb pb1 vgs vfp avdd reset1 reset1b avdd vss preamp_leg units=1
Xlegb2 lb pb2 vgs vfp en2 reset2 reset2b avdd vss preamp_leg units=1
Xlegb3 lb pb3 vgs vfp gain1 reset3 reset3b avdd vss preamp_leg units=3
.ends preamp_core
