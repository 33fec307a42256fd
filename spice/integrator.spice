* kept as its own subcircuit so that the loop bench can break the OTA output
.subckt integrator_ota plus minus out ib_int avdd vss

* BIAS
* 2 uA unit PMOS, L long for mirror accuracy
XMbias ib_int ib_int avdd avdd sg13_hv_pmos w=2u l=2u ng=1
XMtail tail ib_int avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=4
XMbn_src vbn ib_int avdd avdd sg13_hv_pmos w=2u l=2u ng=1
XMbn vbn vbn vss vss sg13_hv_nmos w=1u l=2u ng=1
* cascode gates from weak diodes, about one Vdsat above the devices they stack on
XMcn_src vcn ib_int avdd avdd sg13_hv_pmos w=2u l=2u ng=1
XMcn vcn vcn vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMcp_snk vcp vbn vss vss sg13_hv_nmos w=1u l=2u ng=1
XMcp vcp vcp avdd avdd sg13_hv_pmos w=1u l=3u ng=1

* INPUT PAIR
* 4 uA a side, wide for gm/Id near weak inversion and low flicker
XM1 f1 plus tail avdd sg13_hv_pmos w=10u l=1u ng=2
XM2 f2 minus tail avdd sg13_hv_pmos w=10u l=1u ng=2

* FOLDED CASCODE
* top sources 3 uA a side; the bottom sinks mirror from the left cascode drain
XMt1 t1 ib_int avdd avdd sg13_hv_pmos w=3u l=2u ng=1
XMt2 t2 ib_int avdd avdd sg13_hv_pmos w=3u l=2u ng=1
* cascodes at L = 2 um keep the gain above 70 dB with vint at vcm +/- 0.55 V, slow corner
XMtc1 d1 vcp t1 avdd sg13_hv_pmos w=6u l=2u ng=1
XMtc2 out vcp t2 avdd sg13_hv_pmos w=6u l=2u ng=1
XMbc1 d1 vcn f1 vss sg13_hv_nmos w=4u l=2u ng=1
XMbc2 out vcn f2 vss sg13_hv_nmos w=4u l=2u ng=1
XMs1 f1 d1 vss vss sg13_hv_nmos w=4u l=2u ng=1
XMs2 f2 d1 vss vss sg13_hv_nmos w=4u l=2u ng=1

* COMPENSATION
* sets the unity-gain frequency well below the folding pole in p1 and reset, where the
* feedback factor is near 1 and only the comparators load the output
XCcomp out vss cap_cmim w=25.8u l=25.8u
.ends integrator_ota

.subckt integrator inp inn vint vcm vrefp vrefn up_h down_h p1 p1b p1d p1db p2 p2b p2d p2db rst rstb cn cnb cf cfb ib_int avdd vss

* OTA
Xota vcm sum vint ib_int avdd vss integrator_ota
XCw_sum sum vss cparasitic c=5f
XCw_vint vint vss cparasitic c=20f

* INPUT SAMPLING
* Cs = 5 units; the plate on inp in p1 and on inn in p2; the summing-node side opens first
XCs cs_b cs_a cap_cmim w=11.55u l=11.55u m=5
* minimum switches; kilohms of on resistance settle 1 pF in nanoseconds, little charge to inject
XMs_p1n cs_a p1d inp vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMs_p1p cs_a p1db inp avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMs_p2n cs_a p2d inn vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMs_p2p cs_a p2db inn avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMs_cm cs_b p1 vcm vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMs_sum cs_b p2 sum vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* DECISION LOGIC
* minimum logic, PMOS twice as wide
XMupb_n upb up_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMupb_p upb up_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMdnb_n dnb down_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMdnb_p dnb down_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMzr_na zero up_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMzr_nb zero down_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMzr_pa zr_s up_h avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMzr_pb zero down_h zr_s avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMzrb_n zerob zero vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMzrb_p zerob zero avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* REFERENCE CHARGE
* Cref = 2 units; up puts vrefn on its plate in p1 and vrefp in p2, down the reverse, zero
* keeps vcm, so each clock moves the summing node by -Cref Vr, 0 or +Cref Vr
XCref cr_b cr_a cap_cmim w=11.55u l=11.55u m=2
* minimum switches, in series with the minimum select switches
XMr_p1n cr_a p1d cr_1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMr_p1p cr_a p1db cr_1 avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMr_p2n cr_a p2d cr_2 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMr_p2p cr_a p2db cr_2 avdd sg13_hv_pmos w=1u l=0.5u ng=1

XMr1_un cr_1 up_h vrefn vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMr1_up cr_1 upb vrefn avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMr1_dn cr_1 down_h vrefp vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMr1_dp cr_1 dnb vrefp avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMr1_zn cr_1 zero vcm vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMr1_zp cr_1 zerob vcm avdd sg13_hv_pmos w=1u l=0.5u ng=1

XMr2_un cr_2 up_h vrefp vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMr2_up cr_2 upb vrefp avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMr2_dn cr_2 down_h vrefn vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMr2_dp cr_2 dnb vrefn avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMr2_zn cr_2 zero vcm vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMr2_zp cr_2 zerob vcm avdd sg13_hv_pmos w=1u l=0.5u ng=1

XMr_cm cr_b p1 vcm vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMr_sum cr_b p2 sum vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* INTEGRATING CAPACITOR
* Cint = 3 units between ci_a and ci_b; cn connects it normally, cf reversed, so a change of
* orientation inside p1 keeps its charge and flips the sign of the residue
XCint ci_a ci_b cap_cmim w=11.55u l=11.55u m=3
* minimum switches; NMOS alone on the summing node, which stays at vcm
XMn_sum ci_a cn sum vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMn_outn ci_b cn vint vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMn_outp ci_b cnb vint avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMf_sum ci_b cf sum vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMf_outn ci_a cf vint vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMf_outp ci_a cfb vint avdd sg13_hv_pmos w=1u l=0.5u ng=1

* RESET
* shorts Cint through whichever orientation is closed and leaves the OTA as a follower of vcm
XMrst_n vint rst sum vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMrst_p vint rstb sum avdd sg13_hv_pmos w=1u l=0.5u ng=1
.ends integrator
