.subckt phase_generator clk rst_n chop p1 p1b p1d p1db p2 p2b p2d p2db rst rstb cn cnb cf cfb avdd dvdd vss

* CLK LEVEL SHIFTER
* input inverters run on dvdd; the pull-downs see only dvdd on their gates, so they are
* wide against long, weak cross-coupled loads to flip at ss, 0 C, dvdd 1.08 V
XMck_in_n clk_l_b clk vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMck_in_p clk_l_b clk dvdd dvdd sg13_hv_pmos w=2u l=0.5u ng=1
XMck_dn_a clk_x_b clk vss vss sg13_hv_nmos w=4u l=0.5u ng=2
XMck_dn_b clk_x clk_l_b vss vss sg13_hv_nmos w=4u l=0.5u ng=2
XMck_up_a clk_x_b clk_x avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1
XMck_up_b clk_x clk_x_b avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1
XMck_o_n clk_h clk_x_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMck_o_p clk_h clk_x_b avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMckb_o_n clk_hb clk_x vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMckb_o_p clk_hb clk_x avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* RST LEVEL SHIFTER
XMrs_in_n rs_l_b rst_n vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMrs_in_p rs_l_b rst_n dvdd dvdd sg13_hv_pmos w=2u l=0.5u ng=1
XMrs_dn_a rs_x_b rst_n vss vss sg13_hv_nmos w=4u l=0.5u ng=2
XMrs_dn_b rs_x rs_l_b vss vss sg13_hv_nmos w=4u l=0.5u ng=2
XMrs_up_a rs_x_b rs_x avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1
XMrs_up_b rs_x rs_x_b avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1
XMrstb_n rstb rs_x_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMrstb_p rstb rs_x_b avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMrst_n rst rs_x vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMrst_p rst rs_x avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1

* CHOP LEVEL SHIFTER
XMch_in_n ch_l_b chop vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMch_in_p ch_l_b chop dvdd dvdd sg13_hv_pmos w=2u l=0.5u ng=1
XMch_dn_a ch_x_b chop vss vss sg13_hv_nmos w=4u l=0.5u ng=2
XMch_dn_b ch_x ch_l_b vss vss sg13_hv_nmos w=4u l=0.5u ng=2
XMch_up_a ch_x_b ch_x avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1
XMch_up_b ch_x ch_x_b avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1
XMch_o_n ch_h ch_x_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMch_o_p ch_h ch_x_b avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* P2 SIDE
* p2 = nor(clkb, p1 twice delayed); minimum gates, output inverters 1/2 um to drive the switch gates
XMn2_na n2 clk_hb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMn2_nb n2 p1dd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMn2_pa n2_s clk_hb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMn2_pb n2 p1dd n2_s avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMp2b_n p2b n2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMp2b_p p2b n2 avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMp2_n p2 p2b vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMp2_p p2 p2b avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1

* plate delay, about 1 us
XRd2a_1 p2 d2a_r1 vss rhigh w=0.5u l=100u b=0
XRd2a_2 d2a_r1 d2a vss rhigh w=0.5u l=100u b=0
XCd2a d2a vss cap_cmim w=42u l=42u
* long devices limit the crossbar current on the slow RC edge
XMd2a_n d2a_b d2a vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMd2a_p d2a_b d2a avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1
XMp2d_n p2d d2a_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMp2d_p p2d d2a_b avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMp2db_n p2db p2d vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMp2db_p p2db p2d avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1

* non-overlap delay, about 1.5 us
XRd2b_1 p2d d2b_r1 vss rhigh w=0.5u l=100u b=0
XRd2b_2 d2b_r1 d2b_r2 vss rhigh w=0.5u l=100u b=0
XRd2b_3 d2b_r2 d2b vss rhigh w=0.5u l=100u b=0
XCd2b d2b vss cap_cmim w=42u l=42u
XMd2b_n d2b_b d2b vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMd2b_p d2b_b d2b avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1
XMp2dd_n p2dd d2b_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMp2dd_p p2dd d2b_b avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* P1 SIDE
* p1 = nor(clk, p2 twice delayed), sized as the p2 side
XMn1_na n1 clk_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMn1_nb n1 p2dd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMn1_pa n1_s clk_h avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMn1_pb n1 p2dd n1_s avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMp1b_n p1b n1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMp1b_p p1b n1 avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMp1_n p1 p1b vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMp1_p p1 p1b avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1

XRd1a_1 p1 d1a_r1 vss rhigh w=0.5u l=100u b=0
XRd1a_2 d1a_r1 d1a vss rhigh w=0.5u l=100u b=0
XCd1a d1a vss cap_cmim w=42u l=42u
XMd1a_n d1a_b d1a vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMd1a_p d1a_b d1a avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1
XMp1d_n p1d d1a_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMp1d_p p1d d1a_b avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMp1db_n p1db p1d vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMp1db_p p1db p1d avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1

XRd1b_1 p1d d1b_r1 vss rhigh w=0.5u l=100u b=0
XRd1b_2 d1b_r1 d1b_r2 vss rhigh w=0.5u l=100u b=0
XRd1b_3 d1b_r2 d1b vss rhigh w=0.5u l=100u b=0
XCd1b d1b vss cap_cmim w=42u l=42u
XMd1b_n d1b_b d1b vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMd1b_p d1b_b d1b avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1
XMp1dd_n p1dd d1b_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMp1dd_p p1dd d1b_b avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* CHOP DELAY
* chop leaves the counter just after clk rises, while p1 may still be high; the delay keeps
* the new value out of the latch until p1 has closed
XRdc_1 ch_h dc_r1 vss rhigh w=0.5u l=100u b=0
XRdc_2 dc_r1 dc vss rhigh w=0.5u l=100u b=0
XCdc dc vss cap_cmim w=26u l=26u
XMdc_n dc_b dc vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMdc_p dc_b dc avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1

* CHOP LATCH
* transparent while p1 is high, holds chopb at node lt; reset forces chop low; minimum devices
XMlt_in_n lt p1 dc_b vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMlt_in_p lt p1b dc_b avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMlq_na q lt vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMlq_nb q rst vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMlq_pa lq_s rst avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMlq_pb q lt lq_s avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMlqb_n qb q vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMlqb_p qb q avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMlt_fb_n lt p1b qb vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMlt_fb_p lt p1 qb avdd sg13_hv_pmos w=0.5u l=0.5u ng=1

* BREAK BEFORE MAKE
* cn = nor(q, cf delayed), cf = nor(qb, cn delayed); gap of about 0.5 us from the same RC as the chop delay
XMbn_na bn q vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMbn_nb bn cfdd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMbn_pa bn_s q avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMbn_pb bn cfdd bn_s avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMcnb_n cnb bn vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMcnb_p cnb bn avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMcn_n cn cnb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMcn_p cn cnb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XRdn_1 cn dn_r1 vss rhigh w=0.5u l=100u b=0
XRdn_2 dn_r1 dn vss rhigh w=0.5u l=100u b=0
XCdn dn vss cap_cmim w=26u l=26u
XMdn_n dn_b dn vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMdn_p dn_b dn avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1
XMcndd_n cndd dn_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMcndd_p cndd dn_b avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

XMbf_na bf qb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMbf_nb bf cndd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMbf_pa bf_s qb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMbf_pb bf cndd bf_s avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMcfb_n cfb bf vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMcfb_p cfb bf avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMcf_n cf cfb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMcf_p cf cfb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XRdf_1 cf df_r1 vss rhigh w=0.5u l=100u b=0
XRdf_2 df_r1 df vss rhigh w=0.5u l=100u b=0
XCdf df vss cap_cmim w=26u l=26u
XMdf_n df_b df vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMdf_p df_b df avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1
XMcfdd_n cfdd df_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMcfdd_p cfdd df_b avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
.ends phase_generator
