* sleep control, clock gating and access state on the always-on supply

* gates used more than once

.subckt sleep_inverter in out vdd vss pw=0.45u nw=0.30u pl=0.13u nl=0.13u
xp out in vdd vdd sg13_lv_pmos w={pw} l={pl}
xn out in vss vss sg13_lv_nmos w={nw} l={nl}
.ends sleep_inverter

* out = not (a or b), a next to the output on both sides
.subckt sleep_nor2 a b out vdd vss pw=0.90u nw=0.30u
xpb pb b vdd vdd sg13_lv_pmos w={pw} l=0.13u
xpa out a pb vdd sg13_lv_pmos w={pw} l=0.13u
xna out a vss vss sg13_lv_nmos w={nw} l=0.13u
xnb out b vss vss sg13_lv_nmos w={nw} l=0.13u
.ends sleep_nor2

* out = not (a and b), a next to the output on both sides
.subckt sleep_nand2 a b out vdd vss pw=0.45u nw=0.60u
xpa out a vdd vdd sg13_lv_pmos w={pw} l=0.13u
xpb out b vdd vdd sg13_lv_pmos w={pw} l=0.13u
xna out a nb vss sg13_lv_nmos w={nw} l=0.13u
xnb nb b vss vss sg13_lv_nmos w={nw} l=0.13u
.ends sleep_nand2

* out = not (a and b and c), a next to the output; c's pull-down has a width and length of its own
.subckt sleep_nand3 a b c out vdd vss pw=0.45u nw=0.60u ncw=0.60u ncl=0.13u
xpa out a vdd vdd sg13_lv_pmos w={pw} l=0.13u
xpb out b vdd vdd sg13_lv_pmos w={pw} l=0.13u
xpc out c vdd vdd sg13_lv_pmos w={pw} l=0.13u
xna out a nb vss sg13_lv_nmos w={nw} l=0.13u
xnb nb b nc vss sg13_lv_nmos w={nw} l=0.13u
xnc nc c vss vss sg13_lv_nmos w={ncw} l={ncl}
.ends sleep_nand3

.subckt sleep_control clk ce sleep done vvdd rbl idle act rst ready clamp iso small_n big_n vclamp vdd vss

* clock gating latch, transparent while clk is low
* Neither READY nor the grant can change en while clk is high, so an access is never cut short.
* A clock edge less than about 0.2 ns after READY is ignored rather than half taken.
xclkinv clk clk_n vdd vss sleep_inverter pw=0.45u nw=0.30u
xcer_p1 cer_n ce vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xcer_p2 cer_n ready vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xcer_n1 cer_n ce cer_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xcer_n2 cer_s1 ready vss vss sg13_lv_nmos w=0.40u l=0.13u
* input devices six times the feedback width, so a rising READY overrides the held state quickly
xen_ip1 en_ip cer_n vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xen_ip2 en clk en_ip vdd sg13_lv_pmos w=0.90u l=0.13u
xen_in2 en clk_n en_in vss sg13_lv_nmos w=0.60u l=0.13u
xen_in1 en_in cer_n vss vss sg13_lv_nmos w=0.60u l=0.13u
xeninv en en_n vdd vss sleep_inverter pw=0.45u nw=0.30u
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
xraccinv racc_n racc vdd vss sleep_inverter pw=0.45u nw=0.30u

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
* armed is set only while clk is low and the loop is idle: the replica bitline sensed
* restored and the control's idle (done, the write timer and sae low). An edge
* before that finds armed low and is ignored as a whole. idle comes from the gated
* rail and sits at 0 V in sleep, where the grant holds armed low anyway.
xarmn_p1 armn_s1 clk_n vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xarmn_pi armn_s1 idle vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xarmn_pr armn_s1 rbl_ok vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xarmn_p2 armed_n armed armn_s1 vdd sg13_lv_pmos w=0.90u l=0.13u
xarmn_n1 armed_n clk_n armn_s2 vss sg13_lv_nmos w=0.45u l=0.13u
xarmn_ni armn_s2 idle armn_s3 vss sg13_lv_nmos w=0.45u l=0.13u
xarmn_nr armn_s3 rbl_ok vss vss sg13_lv_nmos w=0.45u l=0.13u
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
xactb1 act_q act_b vdd vss sleep_inverter pw=0.60u nw=0.40u
* act drives the control's act inverter and write-enable NAND on the gated rail
xactb2 act_b act vdd vss sleep_inverter pw=1.80u nw=1.20u

* sleep grant, held until vvdd is down even if SLEEP falls
* The release, SLEEP low through grant_r to grant, starts the wake, so its pull-up
* and grant's pull-down are wide.
* The grant also waits for done to fall, by when the output latches have taken a
* read's data, so Q shows that data before it is forced low.
xdonei act_r_n done_i vdd vss sleep_inverter pw=0.45u nw=0.30u
xgsinv g_sleep g_sleep_n vdd vss sleep_inverter pw=0.45u nw=0.30u
xgset_p1 gset_s1 g_sleep_n vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xgset_p2 gset_s2 act_q gset_s1 vdd sg13_lv_pmos w=1.35u l=0.13u
xgset_p3 grant_s done_i gset_s2 vdd sg13_lv_pmos w=1.35u l=0.13u
xgset_n1 grant_s g_sleep_n vss vss sg13_lv_nmos w=0.30u l=0.13u
xgset_n2 grant_s act_q vss vss sg13_lv_nmos w=0.30u l=0.13u
xgset_n3 grant_s done_i vss vss sg13_lv_nmos w=0.30u l=0.13u
xgrst_p1 grst_s1 sleep vdd vdd sg13_lv_pmos w=1.80u l=0.13u
xgrst_p2 grant_r vvdd_up grst_s1 vdd sg13_lv_pmos w=1.80u l=0.13u
xgrst_n1 grant_r sleep vss vss sg13_lv_nmos w=0.30u l=0.13u
xgrst_n2 grant_r vvdd_up vss vss sg13_lv_nmos w=0.30u l=0.13u
xgrq_p1 grq_s1 grant_r vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xgrq_p2 grant grant_n grq_s1 vdd sg13_lv_pmos w=0.90u l=0.13u
xgrq_n1 grant grant_r vss vss sg13_lv_nmos w=1.20u l=0.13u
xgrq_n2 grant grant_n vss vss sg13_lv_nmos w=0.30u l=0.13u
xgrqn_p1 grqn_s1 grant_s vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xgrqn_p2 grant_n grant grqn_s1 vdd sg13_lv_pmos w=0.90u l=0.13u
xgrqn_n1 grant_n grant_s vss vss sg13_lv_nmos w=0.30u l=0.13u
xgrqn_n2 grant_n grant vss vss sg13_lv_nmos w=0.30u l=0.13u

* rail sensors
* Each sees 0 V in sleep and draws nothing there. vvdd_up rises near 0.4 of vdd and
* releases the grant. rbl_ok rises once precharge has brought the replica bitline,
* the slowest line on the rail, to about 0.6 of vdd.
* long weak PMOS against a strong NMOS puts the trip low
xvlo vvdd vvdd_lo vdd vss sleep_inverter pw=0.15u nw=0.60u pl=0.50u
xvup vvdd_lo vvdd_up vdd vss sleep_inverter
* The replica bitline's sensor keeps the input load that the read timing was tuned
* with. Its long NMOS pulls rbl_low down slowly, so the next inverter trips high and
* rbl_low only has to fall a third of the way.
xrhi rbl rbl_low vdd vss sleep_inverter pw=1.20u nw=0.15u nl=0.50u
xrok rbl_low rbl_ok vdd vss sleep_inverter pw=0.90u nw=0.15u

* small stage and rail clamp, switched together
* Both are two gates from grant, so at wake the clamp lets go as the small stage
* turns on. At sleep entry the clamp waits for both header gates to be high.
xgrant_b grant grant_b vdd vss sleep_inverter pw=2.40u nw=0.80u
* drives the small stage's gate, about 0.16 pF
xsmall grant_b small_n vdd vss sleep_inverter pw=3.60u nw=4.80u
* The long narrow pull-down on big_n trips near 0.8 of vdd, so the clamp waits until
* the large stage is off, not half on.
xvcl grant small_n big_n vclamp_n vdd vss sleep_nand3 pw=0.90u nw=0.60u ncw=0.30u ncl=0.50u
* clamp gate of 4 um
xvclb vclamp_n vclamp vdd vss sleep_inverter pw=1.80u nw=1.20u

* rail restored, set once the replica bitline is up and the loop idle, cleared by the grant
* The replica bitline falls on every read, so the latch, not the sensor, holds the
* large stage on and READY high.
xrset rbl_ok grant_n idle ready_s_n vdd vss sleep_nand3 pw=0.45u nw=0.90u ncw=0.90u
xrdyq ready_s_n ready_qn ready_q vdd vss sleep_nand2 pw=1.20u nw=0.60u
xrdyqn ready_q grant_b ready_qn vdd vss sleep_nand2 pw=0.45u nw=0.60u

* large stage, a tapered driver into its 540 um gate, about 2.5 pF
* It waits for the restored rail, because at ff and -40 C the bitlines draw 7 mA
* through precharge once vvdd is full, on top of the small stage's current. The
* second stage is a NOR with small_n, and the last pull-down has a foot on small_n's
* complement, so both of the devices that are off in sleep sit in stacks and leak little.
xbig1 ready_q big_1 vdd vss sleep_inverter pw=0.90u nw=1.20u
xbig2 big_1 small_n big_2 vdd vss sleep_nor2 pw=9.00u nw=1.50u
xfoot small_n foot vdd vss sleep_inverter pw=0.60u nw=0.30u
* The stack of two 16 um pulls 2.5 pF down in about 0.4 ns at ss_cold. A faster
* fall (24 um) took the supply to 10.6 mA at ff, 1.32 V and -40 C, as the bitlines'
* precharge current jumps with vvdd. The 12 um pull-up turns the stage off in about
* 0.3 ns at sleep entry.
xbig_p big_n big_2 vdd vdd sg13_lv_pmos w=12.0u l=0.13u
xbig_n big_n big_2 big_s vss sg13_lv_nmos w=16.0u l=0.13u
xbig_f big_s foot vss vss sg13_lv_nmos w=16.0u l=0.13u

* READY once the rail is restored and the large stage's gate is below about 0.45 of vdd
xbon big_n big_on vdd vss sleep_inverter pw=0.60u nw=1.20u
xrdyn big_on ready_q ready_n vdd vss sleep_nand2 pw=0.90u nw=1.20u
* drives the isolation, clamp and reset buffers and the gates that take READY, about 20 um
xrdyb ready_n ready vdd vss sleep_inverter pw=3.60u nw=2.40u
xrstb ready rst vdd vss sleep_inverter pw=1.80u nw=1.20u

* isolation and word line clamps, released only with READY
* Released at the grant, the isolation would pass the collapsed data_n of the
* output latches to q while vvdd is still coming up.
* drives sixteen isolation NOR gates, about 38 um
xisob ready iso vdd vss sleep_inverter pw=3.60u nw=2.40u
* seventeen clamp gates of 0.3 um
xclb ready clamp vdd vss sleep_inverter pw=0.90u nw=0.60u
.ends sleep_control
