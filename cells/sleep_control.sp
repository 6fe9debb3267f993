* sleep control, clock gating and access state on the always-on supply
.subckt sleep_control clk ce sleep done vvdd rbl act rst ready clamp iso small_n big_n vclamp vdd vss

* clock gating latch, transparent while clk is low
* Neither READY nor the grant can change en while clk is high, so an access is never cut short.
* A clock edge less than about 0.2 ns after READY is ignored rather than half taken.
xclkinv_p clk_n clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xclkinv_n clk_n clk vss vss sg13_lv_nmos w=0.30u l=0.13u
xcer_p1 cer_n ce vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xcer_p2 cer_n ready vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xcer_n1 cer_n ce cer_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xcer_n2 cer_s1 ready vss vss sg13_lv_nmos w=0.40u l=0.13u
* input devices six times the feedback width, so a rising READY overrides the held state quickly
xen_ip1 en_ip cer_n vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xen_ip2 en clk en_ip vdd sg13_lv_pmos w=0.90u l=0.13u
xen_in2 en clk_n en_in vss sg13_lv_nmos w=0.60u l=0.13u
xen_in1 en_in cer_n vss vss sg13_lv_nmos w=0.60u l=0.13u
xeninv_p en_n en vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xeninv_n en_n en vss vss sg13_lv_nmos w=0.30u l=0.13u
xen_fp1 en_fp en_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xen_fp2 en clk_n en_fp vdd sg13_lv_pmos w=0.15u l=0.13u
xen_fn2 en clk en_fn vss sg13_lv_nmos w=0.15u l=0.13u
xen_fn1 en_fn en_n vss vss sg13_lv_nmos w=0.15u l=0.13u
* The edge claims the mutual exclusion only while armed, which falls as soon as act
* is set and rises again only while clk is low. A clock held high after its access
* thus lets the grant through and cannot start a second access.
xracc_p1 racc_n clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xracc_p2 racc_n en vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xracc_p3 racc_n armed vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xracc_n1 racc_n clk racc_s1 vss sg13_lv_nmos w=0.60u l=0.13u
xracc_n2 racc_s1 en racc_s2 vss sg13_lv_nmos w=0.60u l=0.13u
xracc_n3 racc_s2 armed vss vss sg13_lv_nmos w=0.60u l=0.13u
xraccinv_p racc racc_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xraccinv_n racc racc_n vss vss sg13_lv_nmos w=0.30u l=0.13u

* mutual exclusion of access start and sleep grant
* The filter outputs stay low while the cross-coupled pair is metastable, so an
* edge of SLEEP right at the clock edge gives either a whole access or a grant.
xmxs_p1 mx_s_n sleep vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmxs_p2 mx_s_n mx_a_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmxs_n1 mx_s_n sleep mxs_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xmxs_n2 mxs_s1 mx_a_n vss vss sg13_lv_nmos w=0.40u l=0.13u
xmxa_p1 mx_a_n racc vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmxa_p2 mx_a_n mx_s_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmxa_n1 mx_a_n racc mxa_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xmxa_n2 mxa_s1 mx_s_n vss vss sg13_lv_nmos w=0.40u l=0.13u
xfs_p g_sleep mx_s_n mx_a_n vdd sg13_lv_pmos w=0.45u l=0.13u
xfs_n g_sleep mx_s_n vss vss sg13_lv_nmos w=0.30u l=0.13u
xfa_p g_acc mx_a_n mx_s_n vdd sg13_lv_pmos w=0.45u l=0.13u
xfa_n g_acc mx_a_n vss vss sg13_lv_nmos w=0.30u l=0.13u

* access state, set once per clock edge, reset by done
* done enters only through a gate that READY holds, so a collapsed rail cannot
* reach the latch, and the access is held in reset until READY.
* armed is cleared by act and by the grant, and set again only while clk is low
xarm_p1 arm_s1 act vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xarm_p2 arm_s2 grant arm_s1 vdd sg13_lv_pmos w=1.35u l=0.13u
xarm_p3 armed armed_n arm_s2 vdd sg13_lv_pmos w=1.35u l=0.13u
xarm_n1 armed act vss vss sg13_lv_nmos w=0.30u l=0.13u
xarm_n2 armed grant vss vss sg13_lv_nmos w=0.30u l=0.13u
xarm_n3 armed armed_n vss vss sg13_lv_nmos w=0.30u l=0.13u
xarmn_p1 armn_s1 clk_n vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xarmn_p2 armed_n armed armn_s1 vdd sg13_lv_pmos w=0.90u l=0.13u
xarmn_n1 armed_n clk_n vss vss sg13_lv_nmos w=0.30u l=0.13u
xarmn_n2 armed_n armed vss vss sg13_lv_nmos w=0.30u l=0.13u
xacts_p1 act_s_n g_acc vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xacts_p2 act_s_n armed vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xacts_p3 act_s_n ready vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xacts_n1 act_s_n g_acc acts_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xacts_n2 acts_s1 armed acts_s2 vss sg13_lv_nmos w=0.40u l=0.13u
xacts_n3 acts_s2 ready vss vss sg13_lv_nmos w=0.40u l=0.13u
xactr_p1 act_r_n done vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xactr_p2 act_r_n ready vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xactr_n1 act_r_n done actr_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xactr_n2 actr_s1 ready vss vss sg13_lv_nmos w=0.40u l=0.13u
xactq_p1 act_q act_s_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xactq_p2 act_q act_qn vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xactq_n1 act_q act_s_n actq_s1 vss sg13_lv_nmos w=0.60u l=0.13u
xactq_n2 actq_s1 act_qn vss vss sg13_lv_nmos w=0.60u l=0.13u
xactqn_p1 act_qn act_r_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xactqn_p2 act_qn ready vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xactqn_p3 act_qn act_q vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xactqn_n1 act_qn act_r_n actqn_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xactqn_n2 actqn_s1 ready actqn_s2 vss sg13_lv_nmos w=0.40u l=0.13u
xactqn_n3 actqn_s2 act_q vss vss sg13_lv_nmos w=0.40u l=0.13u
xactb1_p act_b act_q vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xactb1_n act_b act_q vss vss sg13_lv_nmos w=0.40u l=0.13u
* act drives the control's act inverter and write-enable NAND on the gated rail
xactb2_p act act_b vdd vdd sg13_lv_pmos w=1.80u l=0.13u
xactb2_n act act_b vss vss sg13_lv_nmos w=1.20u l=0.13u

* sleep grant, held until vvdd is down even if SLEEP falls
* The grant also waits for done to fall, by when the output latches have taken a
* read's data, so Q shows that data before it is forced low.
xdonei_p done_i act_r_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xdonei_n done_i act_r_n vss vss sg13_lv_nmos w=0.30u l=0.13u
xgsinv_p g_sleep_n g_sleep vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xgsinv_n g_sleep_n g_sleep vss vss sg13_lv_nmos w=0.30u l=0.13u
xgset_p1 gset_s1 g_sleep_n vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xgset_p2 gset_s2 act_q gset_s1 vdd sg13_lv_pmos w=1.35u l=0.13u
xgset_p3 grant_s done_i gset_s2 vdd sg13_lv_pmos w=1.35u l=0.13u
xgset_n1 grant_s g_sleep_n vss vss sg13_lv_nmos w=0.30u l=0.13u
xgset_n2 grant_s act_q vss vss sg13_lv_nmos w=0.30u l=0.13u
xgset_n3 grant_s done_i vss vss sg13_lv_nmos w=0.30u l=0.13u
xgrst_p1 grst_s1 sleep vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xgrst_p2 grant_r vvdd_up grst_s1 vdd sg13_lv_pmos w=0.90u l=0.13u
xgrst_n1 grant_r sleep vss vss sg13_lv_nmos w=0.30u l=0.13u
xgrst_n2 grant_r vvdd_up vss vss sg13_lv_nmos w=0.30u l=0.13u
xgrq_p1 grq_s1 grant_r vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xgrq_p2 grant grant_n grq_s1 vdd sg13_lv_pmos w=0.90u l=0.13u
xgrq_n1 grant grant_r vss vss sg13_lv_nmos w=0.30u l=0.13u
xgrq_n2 grant grant_n vss vss sg13_lv_nmos w=0.30u l=0.13u
xgrqn_p1 grqn_s1 grant_s vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xgrqn_p2 grant_n grant grqn_s1 vdd sg13_lv_pmos w=0.90u l=0.13u
xgrqn_n1 grant_n grant_s vss vss sg13_lv_nmos w=0.30u l=0.13u
xgrqn_n2 grant_n grant vss vss sg13_lv_nmos w=0.30u l=0.13u

* rail sensors
* Each sensor sees 0 V in sleep, so it draws nothing there. vvdd_lo trips near
* 0.35 V, vvdd_low and rbl_low trip high, near 0.75 of vdd. The four inverters
* after rbl_low give the rest of the bitline restore time, which tracks the same corner.
* long weak PMOS against a strong NMOS puts the trip near 0.35 V
xvlo_p vvdd_lo vvdd vdd vdd sg13_lv_pmos w=0.15u l=0.50u
xvlo_n vvdd_lo vvdd vss vss sg13_lv_nmos w=0.60u l=0.13u
xvup_p vvdd_up vvdd_lo vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xvup_n vvdd_up vvdd_lo vss vss sg13_lv_nmos w=0.30u l=0.13u
* strong PMOS against a long weak NMOS puts the trip near 0.75 of vdd
xvhi_p vvdd_low vvdd vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xvhi_n vvdd_low vvdd vss vss sg13_lv_nmos w=0.15u l=0.50u
xvok_p vvdd_ok vvdd_low vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xvok_n vvdd_ok vvdd_low vss vss sg13_lv_nmos w=0.30u l=0.13u
xrhi_p rbl_low rbl vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xrhi_n rbl_low rbl vss vss sg13_lv_nmos w=0.15u l=0.50u
xrd1_p rbl_d1 rbl_low vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xrd1_n rbl_d1 rbl_low vss vss sg13_lv_nmos w=0.30u l=0.13u
xrd2_p rbl_d2 rbl_d1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xrd2_n rbl_d2 rbl_d1 vss vss sg13_lv_nmos w=0.30u l=0.13u
xrd3_p rbl_d3 rbl_d2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xrd3_n rbl_d3 rbl_d2 vss vss sg13_lv_nmos w=0.30u l=0.13u
xrd4_p rbl_d4 rbl_d3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xrd4_n rbl_d4 rbl_d3 vss vss sg13_lv_nmos w=0.30u l=0.13u

* READY, set once vvdd and the replica bitline are restored, cleared by the grant
xrdyr_p1 ready_r grant_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xrdyr_p2 ready_r vvdd_ok vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xrdyr_n1 ready_r grant_n rdyr_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xrdyr_n2 rdyr_s1 vvdd_ok vss vss sg13_lv_nmos w=0.40u l=0.13u
xrdys_p1 rdys_s1 grant vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xrdys_p2 rdys_s2 vvdd_low rdys_s1 vdd sg13_lv_pmos w=0.90u l=0.13u
xrdys_p3 ready_s rbl_d4 rdys_s2 vdd sg13_lv_pmos w=0.90u l=0.13u
xrdys_n1 ready_s grant vss vss sg13_lv_nmos w=0.30u l=0.13u
xrdys_n2 ready_s vvdd_low vss vss sg13_lv_nmos w=0.30u l=0.13u
xrdys_n3 ready_s rbl_d4 vss vss sg13_lv_nmos w=0.30u l=0.13u
xrdyq_p1 rdyq_s1 ready_r vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xrdyq_p2 ready_q ready_qn rdyq_s1 vdd sg13_lv_pmos w=0.90u l=0.13u
xrdyq_n1 ready_q ready_r vss vss sg13_lv_nmos w=0.30u l=0.13u
xrdyq_n2 ready_q ready_qn vss vss sg13_lv_nmos w=0.30u l=0.13u
xrdyqn_p1 rdyqn_s1 ready_s vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xrdyqn_p2 ready_qn ready_q rdyqn_s1 vdd sg13_lv_pmos w=0.90u l=0.13u
xrdyqn_n1 ready_qn ready_s vss vss sg13_lv_nmos w=0.30u l=0.13u
xrdyqn_n2 ready_qn ready_q vss vss sg13_lv_nmos w=0.30u l=0.13u
xrdyb_p ready ready_qn vdd vdd sg13_lv_pmos w=1.80u l=0.13u
xrdyb_n ready ready_qn vss vss sg13_lv_nmos w=1.20u l=0.13u
xrstb_p rst ready vdd vdd sg13_lv_pmos w=1.80u l=0.13u
xrstb_n rst ready vss vss sg13_lv_nmos w=1.20u l=0.13u

* isolation and word line clamps, released only with READY
* Released at the grant, the isolation would pass the collapsed data_n of the
* output latches to q while vvdd is still coming up.
* drives sixteen isolation NOR gates, about 38 um
xisob_p iso ready vdd vdd sg13_lv_pmos w=3.60u l=0.13u
xisob_n iso ready vss vss sg13_lv_nmos w=2.40u l=0.13u
* seventeen clamp gates of 0.3 um
xclb_p clamp ready vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xclb_n clamp ready vss vss sg13_lv_nmos w=0.60u l=0.13u

* header and rail clamp, break before make
* The clamp turns on only once both header gates are high, and the small header
* only once the clamp is off. The large stage waits for vvdd_ok, by when vvdd
* is above 95%, so its turn-on adds no inrush.
xvcl_p1 vclamp_n grant vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xvcl_p2 vclamp_n small_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xvcl_p3 vclamp_n big_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xvcl_n1 vclamp_n grant vcl_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xvcl_n2 vcl_s1 small_n vcl_s2 vss sg13_lv_nmos w=0.40u l=0.13u
xvcl_n3 vcl_s2 big_n vss vss sg13_lv_nmos w=0.40u l=0.13u
* clamp gate of 4 um
xvclb_p vclamp vclamp_n vdd vdd sg13_lv_pmos w=1.80u l=0.13u
xvclb_n vclamp vclamp_n vss vss sg13_lv_nmos w=1.20u l=0.13u
xhsm_p1 small_n grant_n vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xhsm_p2 small_n vclamp_n vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xhsm_n1 small_n grant_n hsm_s1 vss sg13_lv_nmos w=0.60u l=0.13u
xhsm_n2 hsm_s1 vclamp_n vss vss sg13_lv_nmos w=0.60u l=0.13u
* 3.6 um series NMOS bring the 540 um stage on within 4 to 6 ns (header bench)
xhbg_p1 big_n grant_n vdd vdd sg13_lv_pmos w=3.00u l=0.13u
xhbg_p2 big_n vclamp_n vdd vdd sg13_lv_pmos w=3.00u l=0.13u
xhbg_p3 big_n vvdd_ok vdd vdd sg13_lv_pmos w=3.00u l=0.13u
xhbg_n1 big_n grant_n hbg_s1 vss sg13_lv_nmos w=3.60u l=0.13u
xhbg_n2 hbg_s1 vclamp_n hbg_s2 vss sg13_lv_nmos w=3.60u l=0.13u
xhbg_n3 hbg_s2 vvdd_ok vss vss sg13_lv_nmos w=3.60u l=0.13u
.ends sleep_control
