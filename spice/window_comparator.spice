.subckt window_comparator vint vthp vthn p2 rst up_h down_h up down ib_cmp avdd dvdd vss

* BIAS
* 2 uA unit mirrors, long for accuracy at low current
XMbias ib_cmp ib_cmp avdd avdd sg13_hv_pmos w=2u l=2u ng=1
XMbn_src vbn ib_cmp avdd avdd sg13_hv_pmos w=2u l=2u ng=1
XMbn vbn vbn vss vss sg13_hv_nmos w=1u l=2u ng=1

* CLOCK
* evaluate while p2 is low and rst is not asserted; minimum logic
XMen_na en p2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMen_nb en rst vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMen_pa en_s p2 avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMen_pb en rst en_s avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMrstb_n rstb rst vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMrstb_p rstb rst avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* UPPER COMPARATOR
* strongarm latch; the tail mirrors 4 uA, so a decision takes tens of ns and the kickback is small;
* the input pair is wide and 1 um long for a few mV of offset, which only shifts the window;
* u_o1 falls when vint is above vthp
XMu_tail u_t2 vbn vss vss sg13_hv_nmos w=2u l=2u ng=1
XMu_clk u_t en u_t2 vss sg13_hv_nmos w=1u l=0.5u ng=1
XMu_in1 u_a1 vint u_t vss sg13_hv_nmos w=4u l=1u ng=2
XMu_in2 u_a2 vthp u_t vss sg13_hv_nmos w=4u l=1u ng=2
XMu_xn1 u_o1 u_o2 u_a1 vss sg13_hv_nmos w=1u l=0.5u ng=1
XMu_xn2 u_o2 u_o1 u_a2 vss sg13_hv_nmos w=1u l=0.5u ng=1
XMu_xp1 u_o1 u_o2 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMu_xp2 u_o2 u_o1 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMu_ro1 u_o1 en avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMu_ro2 u_o2 en avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMu_ra1 u_a1 en avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMu_ra2 u_a2 en avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1

* upper SR latch, cleared by rst; NAND stacks widened to match the PMOS
XMu_q_na u_q u_o1 u_q_s vss sg13_hv_nmos w=1u l=0.5u ng=1
XMu_q_nb u_q_s u_qb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMu_q_pa u_q u_o1 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMu_q_pb u_q u_qb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMu_qb_na u_qb u_o2 u_qb_s1 vss sg13_hv_nmos w=1.5u l=0.5u ng=1
XMu_qb_nb u_qb_s1 u_q u_qb_s2 vss sg13_hv_nmos w=1.5u l=0.5u ng=1
XMu_qb_nc u_qb_s2 rstb vss vss sg13_hv_nmos w=1.5u l=0.5u ng=1
XMu_qb_pa u_qb u_o2 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMu_qb_pb u_qb u_q avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMu_qb_pc u_qb rstb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMu_h_n up_h u_qb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMu_h_p up_h u_qb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* LOWER COMPARATOR
* inputs swapped, so l_o1 falls when vint is below vthn
XMl_tail l_t2 vbn vss vss sg13_hv_nmos w=2u l=2u ng=1
XMl_clk l_t en l_t2 vss sg13_hv_nmos w=1u l=0.5u ng=1
XMl_in1 l_a1 vthn l_t vss sg13_hv_nmos w=4u l=1u ng=2
XMl_in2 l_a2 vint l_t vss sg13_hv_nmos w=4u l=1u ng=2
XMl_xn1 l_o1 l_o2 l_a1 vss sg13_hv_nmos w=1u l=0.5u ng=1
XMl_xn2 l_o2 l_o1 l_a2 vss sg13_hv_nmos w=1u l=0.5u ng=1
XMl_xp1 l_o1 l_o2 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMl_xp2 l_o2 l_o1 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMl_ro1 l_o1 en avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMl_ro2 l_o2 en avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMl_ra1 l_a1 en avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMl_ra2 l_a2 en avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1

XMl_q_na l_q l_o1 l_q_s vss sg13_hv_nmos w=1u l=0.5u ng=1
XMl_q_nb l_q_s l_qb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMl_q_pa l_q l_o1 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMl_q_pb l_q l_qb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMl_qb_na l_qb l_o2 l_qb_s1 vss sg13_hv_nmos w=1.5u l=0.5u ng=1
XMl_qb_nb l_qb_s1 l_q l_qb_s2 vss sg13_hv_nmos w=1.5u l=0.5u ng=1
XMl_qb_nc l_qb_s2 rstb vss vss sg13_hv_nmos w=1.5u l=0.5u ng=1
XMl_qb_pa l_qb l_o2 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMl_qb_pb l_qb l_q avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMl_qb_pc l_qb rstb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMl_h_n down_h l_qb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMl_h_p down_h l_qb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* DOWN SHIFTERS
* plain inverters on dvdd; the thick-oxide gates take the avdd swing
XMu_s1_n up_lb up_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMu_s1_p up_lb up_h dvdd dvdd sg13_hv_pmos w=1u l=0.5u ng=1
XMu_s2_n up up_lb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMu_s2_p up up_lb dvdd dvdd sg13_hv_pmos w=2u l=0.5u ng=1
XMl_s1_n down_lb down_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMl_s1_p down_lb down_h dvdd dvdd sg13_hv_pmos w=1u l=0.5u ng=1
XMl_s2_n down down_lb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMl_s2_p down down_lb dvdd dvdd sg13_hv_pmos w=2u l=0.5u ng=1
.ends window_comparator
