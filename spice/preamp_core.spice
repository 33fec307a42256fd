.subckt preamp_core ina inb outp outn d1 d2 tail vgs vcm gain1 gain0 init avdd vss vfp

* INPUT PAIR
* 4000 um2 a device for flicker: about 130 nV/rtHz each at 10 Hz referred to
* the input, scaled by area from 162 at 2500 um2 in the last preamp_noise run.
* More area raises the noise gain through the pair's own capacitance.
XM1 d1 sa tail tail sg13_hv_pmos w=400u l=10u ng=10
XM2 d2 sb tail tail sg13_hv_pmos w=400u l=10u ng=10

* INPUT CAPACITORS
* 100 units of 0.2 pF as one plate, top plate on the summing node
XCAa sa ina cap_cmim w=115.5u l=115.5u
XCAb sb inb cap_cmim w=115.5u l=115.5u

* GAIN DECODE
* Unit 1 is always in, unit 2 joins for 34 dB, units 3 to 5 for 26 dB
XGn1 nor gain1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGn2 nor gain0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp1 nor_mid gain1 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGp2 nor gain0 nor_mid avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn3 en2 nor vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp3 en2 nor avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn4 en3b gain1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp4 en3b gain1 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn5 en3 en3b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp5 en3 en3b avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* INIT GATING
* A parked unit keeps its init switch open. Its plate sits on vcm, and a closed
* switch would tie the outputs to vcm and drag the ladder down with them.
XGn6 init2_mid init vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XGn7 init2b en2 init2_mid vss sg13_hv_nmos w=1u l=0.5u ng=1
XGp6 init2b init avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGp7 init2b en2 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn8 init2 init2b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp8 init2 init2b avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn9 init3_mid init vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XGn10 init3b en3 init3_mid vss sg13_hv_nmos w=1u l=0.5u ng=1
XGp9 init3b init avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGp10 init3b en3 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XGn11 init3 init3b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XGp11 init3 init3b avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* FEEDBACK UNITS, SIDE A
* Unit 1 keeps its switches, held on, so every unit sees the same plate load
XCBa1 sa pa1 cap_cmim w=11.55u l=11.55u
XSoa1n pa1 avdd outn vss sg13_hv_nmos w=2u l=0.5u ng=1
XSoa1p pa1 vss outn avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSca1n pa1 vss vcm vss sg13_hv_nmos w=2u l=0.5u ng=1
XSca1p pa1 avdd vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSia1 sa init pa1 vss sg13_hv_nmos w=2u l=0.5u ng=1
XCBa2 sa pa2 cap_cmim w=11.55u l=11.55u
XSoa2n pa2 en2 outn vss sg13_hv_nmos w=2u l=0.5u ng=1
XSoa2p pa2 nor outn avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSca2n pa2 nor vcm vss sg13_hv_nmos w=2u l=0.5u ng=1
XSca2p pa2 en2 vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSia2 sa init2 pa2 vss sg13_hv_nmos w=2u l=0.5u ng=1
XCBa3 sa pa3 cap_cmim w=11.55u l=11.55u
XSoa3n pa3 en3 outn vss sg13_hv_nmos w=2u l=0.5u ng=1
XSoa3p pa3 en3b outn avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSca3n pa3 en3b vcm vss sg13_hv_nmos w=2u l=0.5u ng=1
XSca3p pa3 en3 vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSia3 sa init3 pa3 vss sg13_hv_nmos w=2u l=0.5u ng=1
XCBa4 sa pa4 cap_cmim w=11.55u l=11.55u
XSoa4n pa4 en3 outn vss sg13_hv_nmos w=2u l=0.5u ng=1
XSoa4p pa4 en3b outn avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSca4n pa4 en3b vcm vss sg13_hv_nmos w=2u l=0.5u ng=1
XSca4p pa4 en3 vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSia4 sa init3 pa4 vss sg13_hv_nmos w=2u l=0.5u ng=1
XCBa5 sa pa5 cap_cmim w=11.55u l=11.55u
XSoa5n pa5 en3 outn vss sg13_hv_nmos w=2u l=0.5u ng=1
XSoa5p pa5 en3b outn avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSca5n pa5 en3b vcm vss sg13_hv_nmos w=2u l=0.5u ng=1
XSca5p pa5 en3 vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSia5 sa init3 pa5 vss sg13_hv_nmos w=2u l=0.5u ng=1

* LEG RESETS, SIDE A
* init also ties each section's midpoint to the node between the sections, so
* that every well and midpoint starts at the plate level. Otherwise a midpoint
* left high at power-up drains through a leg saturated at 0.1 pA for seconds.
XIra11 ma11 init ca1 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIra12 ma12 init ca1 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIra21 ma21 init ca2 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIra22 ma22 init ca2 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIra31 ma31 init ca3 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIra32 ma32 init ca3 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIra41 ma41 init ca4 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIra42 ma42 init ca4 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIra51 ma51 init ca5 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIra52 ma52 init ca5 vss sg13_hv_nmos w=1u l=0.5u ng=1

* PSEUDO-RESISTOR LEGS, SIDE A
* Each leg is two sections of two unit devices with gate and well on the
* section's midpoint, shifted by its follower. A disabled leg has its gates
* pulled to avdd, so it adds neither noise nor a path to the summing node.
XLa11l sa ga11 ma11 ma11 sg13_hv_pmos w=0.3u l=20u ng=1
XLa11r ca1 ga11 ma11 ma11 sg13_hv_pmos w=0.3u l=20u ng=1
XFa11src xa11 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFa11fol vss ma11 xa11 xa11 sg13_hv_pmos w=4u l=1u ng=1
XFa11dio ga11 ga11 xa11 xa11 sg13_hv_pmos w=0.3u l=20u ng=1
XFa11snk ga11 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFa11off ga11 avdd avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLa12l ca1 ga12 ma12 ma12 sg13_hv_pmos w=0.3u l=20u ng=1
XLa12r pa1 ga12 ma12 ma12 sg13_hv_pmos w=0.3u l=20u ng=1
XFa12src xa12 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFa12fol vss ma12 xa12 xa12 sg13_hv_pmos w=4u l=1u ng=1
XFa12dio ga12 ga12 xa12 xa12 sg13_hv_pmos w=0.3u l=20u ng=1
XFa12snk ga12 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFa12off ga12 avdd avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLa21l sa ga21 ma21 ma21 sg13_hv_pmos w=0.3u l=20u ng=1
XLa21r ca2 ga21 ma21 ma21 sg13_hv_pmos w=0.3u l=20u ng=1
XFa21src xa21 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFa21fol vss ma21 xa21 xa21 sg13_hv_pmos w=4u l=1u ng=1
XFa21dio ga21 ga21 xa21 xa21 sg13_hv_pmos w=0.3u l=20u ng=1
XFa21snk ga21 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFa21off ga21 en2 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLa22l ca2 ga22 ma22 ma22 sg13_hv_pmos w=0.3u l=20u ng=1
XLa22r pa2 ga22 ma22 ma22 sg13_hv_pmos w=0.3u l=20u ng=1
XFa22src xa22 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFa22fol vss ma22 xa22 xa22 sg13_hv_pmos w=4u l=1u ng=1
XFa22dio ga22 ga22 xa22 xa22 sg13_hv_pmos w=0.3u l=20u ng=1
XFa22snk ga22 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFa22off ga22 en2 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLa31l sa ga31 ma31 ma31 sg13_hv_pmos w=0.3u l=20u ng=1
XLa31r ca3 ga31 ma31 ma31 sg13_hv_pmos w=0.3u l=20u ng=1
XFa31src xa31 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFa31fol vss ma31 xa31 xa31 sg13_hv_pmos w=4u l=1u ng=1
XFa31dio ga31 ga31 xa31 xa31 sg13_hv_pmos w=0.3u l=20u ng=1
XFa31snk ga31 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFa31off ga31 en3 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLa32l ca3 ga32 ma32 ma32 sg13_hv_pmos w=0.3u l=20u ng=1
XLa32r pa3 ga32 ma32 ma32 sg13_hv_pmos w=0.3u l=20u ng=1
XFa32src xa32 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFa32fol vss ma32 xa32 xa32 sg13_hv_pmos w=4u l=1u ng=1
XFa32dio ga32 ga32 xa32 xa32 sg13_hv_pmos w=0.3u l=20u ng=1
XFa32snk ga32 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFa32off ga32 en3 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLa41l sa ga41 ma41 ma41 sg13_hv_pmos w=0.3u l=20u ng=1
XLa41r ca4 ga41 ma41 ma41 sg13_hv_pmos w=0.3u l=20u ng=1
XFa41src xa41 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFa41fol vss ma41 xa41 xa41 sg13_hv_pmos w=4u l=1u ng=1
XFa41dio ga41 ga41 xa41 xa41 sg13_hv_pmos w=0.3u l=20u ng=1
XFa41snk ga41 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFa41off ga41 en3 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLa42l ca4 ga42 ma42 ma42 sg13_hv_pmos w=0.3u l=20u ng=1
XLa42r pa4 ga42 ma42 ma42 sg13_hv_pmos w=0.3u l=20u ng=1
XFa42src xa42 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFa42fol vss ma42 xa42 xa42 sg13_hv_pmos w=4u l=1u ng=1
XFa42dio ga42 ga42 xa42 xa42 sg13_hv_pmos w=0.3u l=20u ng=1
XFa42snk ga42 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFa42off ga42 en3 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLa51l sa ga51 ma51 ma51 sg13_hv_pmos w=0.3u l=20u ng=1
XLa51r ca5 ga51 ma51 ma51 sg13_hv_pmos w=0.3u l=20u ng=1
XFa51src xa51 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFa51fol vss ma51 xa51 xa51 sg13_hv_pmos w=4u l=1u ng=1
XFa51dio ga51 ga51 xa51 xa51 sg13_hv_pmos w=0.3u l=20u ng=1
XFa51snk ga51 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFa51off ga51 en3 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLa52l ca5 ga52 ma52 ma52 sg13_hv_pmos w=0.3u l=20u ng=1
XLa52r pa5 ga52 ma52 ma52 sg13_hv_pmos w=0.3u l=20u ng=1
XFa52src xa52 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFa52fol vss ma52 xa52 xa52 sg13_hv_pmos w=4u l=1u ng=1
XFa52dio ga52 ga52 xa52 xa52 sg13_hv_pmos w=0.3u l=20u ng=1
XFa52snk ga52 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFa52off ga52 en3 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1

* FEEDBACK UNITS, SIDE B
* Unit 1 keeps its switches, held on, so every unit sees the same plate load
XCBb1 sb pb1 cap_cmim w=11.55u l=11.55u
XSob1n pb1 avdd outp vss sg13_hv_nmos w=2u l=0.5u ng=1
XSob1p pb1 vss outp avdd sg13_hv_pmos w=4u l=0.5u ng=1
XScb1n pb1 vss vcm vss sg13_hv_nmos w=2u l=0.5u ng=1
XScb1p pb1 avdd vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSib1 sb init pb1 vss sg13_hv_nmos w=2u l=0.5u ng=1
XCBb2 sb pb2 cap_cmim w=11.55u l=11.55u
XSob2n pb2 en2 outp vss sg13_hv_nmos w=2u l=0.5u ng=1
XSob2p pb2 nor outp avdd sg13_hv_pmos w=4u l=0.5u ng=1
XScb2n pb2 nor vcm vss sg13_hv_nmos w=2u l=0.5u ng=1
XScb2p pb2 en2 vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSib2 sb init2 pb2 vss sg13_hv_nmos w=2u l=0.5u ng=1
XCBb3 sb pb3 cap_cmim w=11.55u l=11.55u
XSob3n pb3 en3 outp vss sg13_hv_nmos w=2u l=0.5u ng=1
XSob3p pb3 en3b outp avdd sg13_hv_pmos w=4u l=0.5u ng=1
XScb3n pb3 en3b vcm vss sg13_hv_nmos w=2u l=0.5u ng=1
XScb3p pb3 en3 vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSib3 sb init3 pb3 vss sg13_hv_nmos w=2u l=0.5u ng=1
XCBb4 sb pb4 cap_cmim w=11.55u l=11.55u
XSob4n pb4 en3 outp vss sg13_hv_nmos w=2u l=0.5u ng=1
XSob4p pb4 en3b outp avdd sg13_hv_pmos w=4u l=0.5u ng=1
XScb4n pb4 en3b vcm vss sg13_hv_nmos w=2u l=0.5u ng=1
XScb4p pb4 en3 vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSib4 sb init3 pb4 vss sg13_hv_nmos w=2u l=0.5u ng=1
XCBb5 sb pb5 cap_cmim w=11.55u l=11.55u
XSob5n pb5 en3 outp vss sg13_hv_nmos w=2u l=0.5u ng=1
XSob5p pb5 en3b outp avdd sg13_hv_pmos w=4u l=0.5u ng=1
XScb5n pb5 en3b vcm vss sg13_hv_nmos w=2u l=0.5u ng=1
XScb5p pb5 en3 vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XSib5 sb init3 pb5 vss sg13_hv_nmos w=2u l=0.5u ng=1

* LEG RESETS, SIDE B
* init also ties each section's midpoint to the node between the sections, so
* that every well and midpoint starts at the plate level. Otherwise a midpoint
* left high at power-up drains through a leg saturated at 0.1 pA for seconds.
XIrb11 mb11 init cb1 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIrb12 mb12 init cb1 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIrb21 mb21 init cb2 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIrb22 mb22 init cb2 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIrb31 mb31 init cb3 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIrb32 mb32 init cb3 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIrb41 mb41 init cb4 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIrb42 mb42 init cb4 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIrb51 mb51 init cb5 vss sg13_hv_nmos w=1u l=0.5u ng=1
XIrb52 mb52 init cb5 vss sg13_hv_nmos w=1u l=0.5u ng=1

* PSEUDO-RESISTOR LEGS, SIDE B
* Each leg is two sections of two unit devices with gate and well on the
* section's midpoint, shifted by its follower. A disabled leg has its gates
* pulled to avdd, so it adds neither noise nor a path to the summing node.
XLb11l sb gb11 mb11 mb11 sg13_hv_pmos w=0.3u l=20u ng=1
XLb11r cb1 gb11 mb11 mb11 sg13_hv_pmos w=0.3u l=20u ng=1
XFb11src xb11 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFb11fol vss mb11 xb11 xb11 sg13_hv_pmos w=4u l=1u ng=1
XFb11dio gb11 gb11 xb11 xb11 sg13_hv_pmos w=0.3u l=20u ng=1
XFb11snk gb11 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFb11off gb11 avdd avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLb12l cb1 gb12 mb12 mb12 sg13_hv_pmos w=0.3u l=20u ng=1
XLb12r pb1 gb12 mb12 mb12 sg13_hv_pmos w=0.3u l=20u ng=1
XFb12src xb12 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFb12fol vss mb12 xb12 xb12 sg13_hv_pmos w=4u l=1u ng=1
XFb12dio gb12 gb12 xb12 xb12 sg13_hv_pmos w=0.3u l=20u ng=1
XFb12snk gb12 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFb12off gb12 avdd avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLb21l sb gb21 mb21 mb21 sg13_hv_pmos w=0.3u l=20u ng=1
XLb21r cb2 gb21 mb21 mb21 sg13_hv_pmos w=0.3u l=20u ng=1
XFb21src xb21 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFb21fol vss mb21 xb21 xb21 sg13_hv_pmos w=4u l=1u ng=1
XFb21dio gb21 gb21 xb21 xb21 sg13_hv_pmos w=0.3u l=20u ng=1
XFb21snk gb21 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFb21off gb21 en2 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLb22l cb2 gb22 mb22 mb22 sg13_hv_pmos w=0.3u l=20u ng=1
XLb22r pb2 gb22 mb22 mb22 sg13_hv_pmos w=0.3u l=20u ng=1
XFb22src xb22 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFb22fol vss mb22 xb22 xb22 sg13_hv_pmos w=4u l=1u ng=1
XFb22dio gb22 gb22 xb22 xb22 sg13_hv_pmos w=0.3u l=20u ng=1
XFb22snk gb22 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFb22off gb22 en2 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLb31l sb gb31 mb31 mb31 sg13_hv_pmos w=0.3u l=20u ng=1
XLb31r cb3 gb31 mb31 mb31 sg13_hv_pmos w=0.3u l=20u ng=1
XFb31src xb31 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFb31fol vss mb31 xb31 xb31 sg13_hv_pmos w=4u l=1u ng=1
XFb31dio gb31 gb31 xb31 xb31 sg13_hv_pmos w=0.3u l=20u ng=1
XFb31snk gb31 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFb31off gb31 en3 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLb32l cb3 gb32 mb32 mb32 sg13_hv_pmos w=0.3u l=20u ng=1
XLb32r pb3 gb32 mb32 mb32 sg13_hv_pmos w=0.3u l=20u ng=1
XFb32src xb32 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFb32fol vss mb32 xb32 xb32 sg13_hv_pmos w=4u l=1u ng=1
XFb32dio gb32 gb32 xb32 xb32 sg13_hv_pmos w=0.3u l=20u ng=1
XFb32snk gb32 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFb32off gb32 en3 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLb41l sb gb41 mb41 mb41 sg13_hv_pmos w=0.3u l=20u ng=1
XLb41r cb4 gb41 mb41 mb41 sg13_hv_pmos w=0.3u l=20u ng=1
XFb41src xb41 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFb41fol vss mb41 xb41 xb41 sg13_hv_pmos w=4u l=1u ng=1
XFb41dio gb41 gb41 xb41 xb41 sg13_hv_pmos w=0.3u l=20u ng=1
XFb41snk gb41 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFb41off gb41 en3 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLb42l cb4 gb42 mb42 mb42 sg13_hv_pmos w=0.3u l=20u ng=1
XLb42r pb4 gb42 mb42 mb42 sg13_hv_pmos w=0.3u l=20u ng=1
XFb42src xb42 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFb42fol vss mb42 xb42 xb42 sg13_hv_pmos w=4u l=1u ng=1
XFb42dio gb42 gb42 xb42 xb42 sg13_hv_pmos w=0.3u l=20u ng=1
XFb42snk gb42 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFb42off gb42 en3 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLb51l sb gb51 mb51 mb51 sg13_hv_pmos w=0.3u l=20u ng=1
XLb51r cb5 gb51 mb51 mb51 sg13_hv_pmos w=0.3u l=20u ng=1
XFb51src xb51 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFb51fol vss mb51 xb51 xb51 sg13_hv_pmos w=4u l=1u ng=1
XFb51dio gb51 gb51 xb51 xb51 sg13_hv_pmos w=0.3u l=20u ng=1
XFb51snk gb51 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFb51off gb51 en3 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XLb52l cb5 gb52 mb52 mb52 sg13_hv_pmos w=0.3u l=20u ng=1
XLb52r pb5 gb52 mb52 mb52 sg13_hv_pmos w=0.3u l=20u ng=1
XFb52src xb52 vfp avdd avdd sg13_hv_pmos w=1u l=10u ng=1
XFb52fol vss mb52 xb52 xb52 sg13_hv_pmos w=4u l=1u ng=1
XFb52dio gb52 gb52 xb52 xb52 sg13_hv_pmos w=0.3u l=20u ng=1
XFb52snk gb52 vgs vss vss sg13_hv_nmos w=1u l=10u ng=1
XFb52off gb52 en3 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
.ends preamp_core
