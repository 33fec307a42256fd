.subckt phase_generator clk rst_n chop p1 p1b p1d p1db p2 p2b p2d p2db rst rstb cn cnb cf cfb avdd dvdd vss

* CLOCK LEVEL SHIFTER
* The input inverter is 4 um long so that its output bends over tens of ns of the 100 ns
* clk edge. The time step then shrinks before the cascade below flips, instead of one long
* step across the whole cascade, where the solver's iterate turns into nan.
XMck_in_n clk_lb clk vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMck_in_p clk_lb clk dvdd dvdd sg13_hv_pmos w=2u l=4u ng=1
* second dvdd inverter, so that both pull-downs are driven from low impedance
XMck_l_n clk_l clk_lb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMck_l_p clk_l clk_lb dvdd dvdd sg13_hv_pmos w=4u l=0.5u ng=2
* pull-downs flip the cross-coupled pair with dvdd on their gates at ss and 0 C against avdd 3.6 V
XMck_dn_a clk_xb clk_l vss vss sg13_hv_nmos w=6u l=0.5u ng=3
XMck_dn_b clk_x clk_lb vss vss sg13_hv_nmos w=6u l=0.5u ng=3
* weak loads, so each pull-down starts to win early and the flip follows its input
XMck_up_a clk_xb clk_x avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1
XMck_up_b clk_x clk_xb avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1
* one inverter on each side keeps the pair's load equal
XMck_h_n clk_h clk_xb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMck_h_p clk_h clk_xb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMck_hb_n clk_hb clk_x vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMck_hb_p clk_hb clk_x avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* RESET LEVEL SHIFTER
* sized as the clock shifter
XMrs_in_n rs_lb rst_n vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMrs_in_p rs_lb rst_n dvdd dvdd sg13_hv_pmos w=2u l=4u ng=1
XMrs_l_n rs_l rs_lb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMrs_l_p rs_l rs_lb dvdd dvdd sg13_hv_pmos w=4u l=0.5u ng=2
XMrs_dn_a rs_xb rs_l vss vss sg13_hv_nmos w=6u l=0.5u ng=3
XMrs_dn_b rs_x rs_lb vss vss sg13_hv_nmos w=6u l=0.5u ng=3
XMrs_up_a rs_xb rs_x avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1
XMrs_up_b rs_x rs_xb avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1
* rst and rstb drive the integrator's reset switch, the comparators and the chop latches
XMrst_n rst rs_x vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMrst_p rst rs_x avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMrstb_n rstb rs_xb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMrstb_p rstb rs_xb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1

* CHOP LEVEL SHIFTER
* sized as the clock shifter
XMch_in_n ch_lb chop vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMch_in_p ch_lb chop dvdd dvdd sg13_hv_pmos w=2u l=4u ng=1
XMch_l_n ch_l ch_lb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMch_l_p ch_l ch_lb dvdd dvdd sg13_hv_pmos w=4u l=0.5u ng=2
XMch_dn_a ch_xb ch_l vss vss sg13_hv_nmos w=6u l=0.5u ng=3
XMch_dn_b ch_x ch_lb vss vss sg13_hv_nmos w=6u l=0.5u ng=3
XMch_up_a ch_xb ch_x avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1
XMch_up_b ch_x ch_xb avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1
XMch_hb_n ch_hb ch_x vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMch_hb_p ch_hb ch_x avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* P1 SIDE
* p1 passes clkb while p2d is low and is held low while p2d is high, so p1 rises only after
* the p2 plate switches have opened; gates without a series stack leave no node floating
XMg1_n p1 p2db clk_hb vss sg13_hv_nmos w=1u l=0.5u ng=1
XMg1_p p1 p2d clk_hb avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMk1 p1 p2d vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* p1db and then p1d follow p1, so the plate switches open after the summing-node switch;
* switch drivers 1/2 um
XMp1db_n p1db p1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMp1db_p p1db p1 avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMp1d_n p1d p1db vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMp1d_p p1d p1db avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
* p1b only clocks the chop latch
XMp1b_n p1b p1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMp1b_p p1b p1 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* P2 SIDE
* p2 passes clk while p1d is low, the mirror of the p1 side
XMg2_n p2 p1db clk_h vss sg13_hv_nmos w=1u l=0.5u ng=1
XMg2_p p2 p1d clk_h avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMk2 p2 p1d vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMp2db_n p2db p2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMp2db_p p2db p2 avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMp2d_n p2d p2db vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMp2d_p p2d p2db avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMp2b_n p2b p2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMp2b_p p2b p2 avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* CHOP MASTER LATCH
* Transparent while p2 is high. chop leaves the counter a few ns after clk rises, when p1 may
* still be falling, so it is taken in p2 and passed on in the next p1. Minimum devices.
XMm_in_n m_a p2 ch_hb vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMm_in_p m_a p2b ch_hb avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMm_fb_n m_a p2b m_qb vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMm_fb_p m_a p2 m_qb avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
* m_q = nor(m_a, rst), so reset clears it
XMm_q_na m_q m_a vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMm_q_nb m_q rst vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMm_q_pa m_q_s rst avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMm_q_pb m_q m_a m_q_s avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMm_qb_n m_qb m_q vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMm_qb_p m_qb m_q avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* CHOP SLAVE LATCH
* transparent while p1 is high; it only ever sees a value that settled half a period earlier
XMs_in_n s_a p1 m_qb vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMs_in_p s_a p1b m_qb avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMs_fb_n s_a p1b s_qb vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMs_fb_p s_a p1 s_qb avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMs_q_na s_q s_a vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMs_q_nb s_q rst vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMs_q_pa s_q_s rst avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMs_q_pb s_q s_a s_q_s avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMs_qb_n s_qb s_q vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMs_qb_p s_qb s_q avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1

* BREAK BEFORE MAKE
* cn follows s_qb while cf is low and is held low while cf is high, and cf the reverse, so each
* closes only after the other's driven output has fallen; minimum pass gates, drivers 1/2 um
XMgn_n bn cfb s_qb vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMgn_p bn cf s_qb avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMkn bn cf vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMcnb_n cnb bn vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMcnb_p cnb bn avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMcn_n cn cnb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMcn_p cn cnb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1

XMgf_n bf cnb s_q vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMgf_p bf cn s_q avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMkf bf cn vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMcfb_n cfb bf vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMcfb_p cfb bf avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMcf_n cf cfb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMcf_p cf cfb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1

* WIRES TO THE INTEGRATOR
XCw_p1 p1 vss cparasitic c=10f
XCw_p1d p1d vss cparasitic c=10f
XCw_p1db p1db vss cparasitic c=10f
XCw_p2 p2 vss cparasitic c=10f
XCw_p2d p2d vss cparasitic c=10f
XCw_p2db p2db vss cparasitic c=10f
XCw_cn cn vss cparasitic c=10f
XCw_cnb cnb vss cparasitic c=10f
XCw_cf cf vss cparasitic c=10f
XCw_cfb cfb vss cparasitic c=10f
XCw_rst rst vss cparasitic c=10f
XCw_rstb rstb vss cparasitic c=10f
.ends phase_generator
