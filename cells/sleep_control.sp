* sleep control, clock gating and access state on the always-on supply

* gates used more than once

.subckt sleep_inverter in out vdd vss pw=0.45u nw=0.30u pl=0.13u nl=0.13u
xp out in vdd vdd sg13_lv_pmos w={pw} l={pl}
xn out in vss vss sg13_lv_nmos w={nw} l={nl}
.ends sleep_inverter

* inverter with its pull-down as two in series, for outputs that are high in sleep
.subckt sleep_stacked_inverter in out vdd vss pw=0.45u nw=0.30u
xp out in vdd vdd sg13_lv_pmos w={pw} l=0.13u
xn1 out in ns vss sg13_lv_nmos w={nw} l=0.13u
xn2 ns in vss vss sg13_lv_nmos w={nw} l=0.13u
.ends sleep_stacked_inverter

* out = not (a or b), a next to the output on both sides, b's pull-up sized on its own
.subckt sleep_nor2 a b out vdd vss pw=0.90u pbw=0.90u pbl=0.13u nw=0.30u
xpb pb b vdd vdd sg13_lv_pmos w={pbw} l={pbl}
xpa out a pb vdd sg13_lv_pmos w={pw} l=0.13u
xna out a vss vss sg13_lv_nmos w={nw} l=0.13u
xnb out b vss vss sg13_lv_nmos w={nw} l=0.13u
.ends sleep_nor2

* out = not (a and b), a next to the output on both sides, each pull-up sized on its own
.subckt sleep_nand2 a b out vdd vss pw=0.45u pl=0.13u pbw=0.45u pbl=0.13u nw=0.60u
xpa out a vdd vdd sg13_lv_pmos w={pw} l={pl}
xpb out b vdd vdd sg13_lv_pmos w={pbw} l={pbl}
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

* Leakage in sleep: a PMOS that is off in sleep and must switch at wake or on an
* access is 0.15 um long and 1.17 times as wide, which keeps its drive at ss_cold and
* cuts its leakage at ff_hot by 40%. One that only holds a node is 0.15 um wide and
* 0.5 um long. An NMOS gains nothing from length in this kit (0.5 um leaks seven times
* more than 0.13 um at ff_hot), so an NMOS that is off in sleep and has time to spare
* sits in a stack instead.

* Power-up: grant powers up set. It then clears ready_q through grant_b and grant_n,
* READY low clears act_q, and grant holds armed low. Each latch also leans that way on
* its own: a pull-up that holds the wrong 1 is weak, and a feedback device that drives
* towards the right state is strong.

* clock gating latch, transparent while clk is low
* Neither READY nor the grant can change en while clk is high, so an access is never cut short.
* A clock edge less than about 0.2 ns after READY is ignored rather than half taken.
* clk_n, 2.1 um of gate
xclkinv clk clk_n vdd vss sleep_inverter pw=0.45u nw=0.30u
* cer_n = not (ce and ready), 1.65 um of gate
xcer_p1 cer_n ce vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xcer_p2 cer_n ready vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xcer_n1 cer_n ce cer_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xcer_n2 cer_s1 ready vss vss sg13_lv_nmos w=0.40u l=0.13u
* The input stack raises en (1.8 um) 0.25 ns after READY at ss_cold in the wake bench,
* well ahead of the first edge. Its pull-up is off in sleep.
xen_ip1 en_ip cer_n vdd vdd sg13_lv_pmos w=1.05u l=0.15u
xen_ip2 en clk en_ip vdd sg13_lv_pmos w=1.05u l=0.15u
xen_in2 en clk_n en_in vss sg13_lv_nmos w=0.60u l=0.13u
xen_in1 en_in cer_n vss vss sg13_lv_nmos w=0.60u l=0.13u
* en_n drives only the 0.3 um of feedback
xeninv en en_n vdd vss sleep_inverter pw=0.45u nw=0.30u
* The feedback is off while clk is low and the input stack is off while clk is high,
* so the two never fight and the feedback can be of minimum size.
xen_fp1 en_fp en_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xen_fp2 en clk_n en_fp vdd sg13_lv_pmos w=0.15u l=0.13u
xen_fn2 en clk en_fn vss sg13_lv_nmos w=0.15u l=0.13u
xen_fn1 en_fn en_n vss vss sg13_lv_nmos w=0.15u l=0.13u
* The edge claims the mutual exclusion only while armed, which falls as soon as act
* is set and rises again only while clk is low. A clock held high after its access
* thus lets the grant through and cannot start a second access.
* racc_n = not (clk and en and armed), whose 0.6 um stack starts every access on the edge
xracc_p1 racc_n clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xracc_p2 racc_n en vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xracc_p3 racc_n armed vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xracc_n1 racc_n clk racc_s1 vss sg13_lv_nmos w=0.60u l=0.13u
xracc_n2 racc_s1 en racc_s2 vss sg13_lv_nmos w=0.60u l=0.13u
xracc_n3 racc_s2 armed vss vss sg13_lv_nmos w=0.60u l=0.13u
* racc drives the mutual exclusion's 0.85 um
xraccinv racc_n racc vdd vss sleep_inverter pw=0.45u nw=0.30u

* mutual exclusion of access start and sleep grant
* The filter outputs stay low while the cross-coupled pair is metastable, so an
* edge of SLEEP right at the clock edge gives either a whole access or a grant.
* Each NAND drives the other's 0.85 um and its filter's 0.75 um. The pull-ups of
* mx_s_n are off in sleep, hence their length. They have the drive of mx_a_n's, so
* the pair stays balanced.
xmxs_p1 mx_s_n sleep vdd vdd sg13_lv_pmos w=0.53u l=0.15u
xmxs_p2 mx_s_n mx_a_n vdd vdd sg13_lv_pmos w=0.53u l=0.15u
xmxs_n1 mx_s_n sleep mxs_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xmxs_n2 mxs_s1 mx_a_n vss vss sg13_lv_nmos w=0.40u l=0.13u
xmxa_p1 mx_a_n racc vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmxa_p2 mx_a_n mx_s_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmxa_n1 mx_a_n racc mxa_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xmxa_n2 mxa_s1 mx_s_n vss vss sg13_lv_nmos w=0.40u l=0.13u
* g_sleep drives 0.6 um and g_acc 0.85 um
xfs_p g_sleep mx_s_n mx_a_n vdd sg13_lv_pmos w=0.45u l=0.13u
xfs_n g_sleep mx_s_n vss vss sg13_lv_nmos w=0.30u l=0.13u
xfa_p g_acc mx_a_n mx_s_n vdd sg13_lv_pmos w=0.45u l=0.13u
xfa_n g_acc mx_a_n vss vss sg13_lv_nmos w=0.30u l=0.13u

* access state, set once per clock edge, reset by done
* done enters only through a gate that READY holds, so a collapsed rail cannot
* reach the latch, and the access is held in reset until READY.
* armed is cleared by act and by the grant, and set again only while clk is low
* Three 1.35 um in series act as one 0.45 um and raise armed (3.1 um) 1.3 ns before
* the first edge at ss_cold in the wake bench. act and the grant pull it down against
* a pull-up that they turn off, so 0.3 um does. The feedback pull-down is twice that,
* so armed powers up clear.
xarm_p1 arm_s1 act vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xarm_p2 arm_s2 grant arm_s1 vdd sg13_lv_pmos w=1.35u l=0.13u
xarm_p3 armed armed_n arm_s2 vdd sg13_lv_pmos w=1.35u l=0.13u
xarm_n1 armed act vss vss sg13_lv_nmos w=0.30u l=0.13u
xarm_n2 armed grant vss vss sg13_lv_nmos w=0.30u l=0.13u
xarm_n3 armed armed_n vss vss sg13_lv_nmos w=0.60u l=0.13u
* armed is set only while clk is low and the loop is idle: the replica bitline sensed
* restored and the control's idle (done, the write timer and sae low). An edge
* before that finds armed low and is ignored as a whole. idle comes from the gated
* rail and sits at 0 V in sleep, where the grant holds armed low anyway.
* armed_n drives 1.95 um. Its three 0.45 um in series set when armed rises, and the
* 0.3 um feedback pull-down only holds armed_n low while armed is high.
xarmn_p1 armn_s1 clk_n vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xarmn_pi armn_s1 idle vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xarmn_pr armn_s1 rbl_ok vdd vdd sg13_lv_pmos w=0.90u l=0.13u
xarmn_p2 armed_n armed armn_s1 vdd sg13_lv_pmos w=0.90u l=0.13u
xarmn_n1 armed_n clk_n armn_s2 vss sg13_lv_nmos w=0.45u l=0.13u
xarmn_ni armn_s2 idle armn_s3 vss sg13_lv_nmos w=0.45u l=0.13u
xarmn_nr armn_s3 rbl_ok vss vss sg13_lv_nmos w=0.45u l=0.13u
xarmn_n2 armed_n armed vss vss sg13_lv_nmos w=0.30u l=0.13u
* act_s_n = not (g_acc and armed and ready), into the latch's 1.2 um, whose 0.4 um
* stack sets act on the edge
xacts_p1 act_s_n g_acc vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xacts_p2 act_s_n armed vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xacts_p3 act_s_n ready vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xacts_n1 act_s_n g_acc acts_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xacts_n2 acts_s1 armed acts_s2 vss sg13_lv_nmos w=0.40u l=0.13u
xacts_n3 acts_s2 ready vss vss sg13_lv_nmos w=0.40u l=0.13u
* act_r_n = not (done and ready), 1.68 um of gate
xactr_p1 act_r_n done vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xactr_p2 act_r_n ready vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xactr_n1 act_r_n done actr_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xactr_n2 actr_s1 ready vss vss sg13_lv_nmos w=0.40u l=0.13u
* act_q drives 3.7 um and is set by the 0.6 um pull-up. The holding pull-up only has
* to hold, and at 0.15 by 0.5 um it lets act_q power up clear and leaks 0.1 nA where
* 0.6 um leaked 2.9 nA at ff_hot. The 0.6 um stack clears act_q once act_qn is high.
xactq_p1 act_q act_s_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xactq_p2 act_q act_qn vdd vdd sg13_lv_pmos w=0.15u l=0.50u
xactq_n1 act_q act_s_n actq_s1 vss sg13_lv_nmos w=0.60u l=0.13u
xactq_n2 actq_s1 act_qn vss vss sg13_lv_nmos w=0.60u l=0.13u
* act_qn must fall within the three gates that take armed and then act_s_n back high,
* or the set is lost. Three 0.4 um in series keep it well inside.
xactqn_p1 act_qn act_r_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xactqn_p2 act_qn ready vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xactqn_p3 act_qn act_q vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xactqn_n1 act_qn act_r_n actqn_s1 vss sg13_lv_nmos w=0.40u l=0.13u
xactqn_n2 actqn_s1 ready actqn_s2 vss sg13_lv_nmos w=0.40u l=0.13u
xactqn_n3 actqn_s2 act_q vss vss sg13_lv_nmos w=0.40u l=0.13u
* act_b drives 3.3 um, and its 0.6 um pull-down sets act's rise
xactb1 act_q act_b vdd vss sleep_inverter pw=0.60u nw=0.60u
* act drives 15.4 um of the control on the gated rail (act inverter, finish latch,
* sae, write and precharge gates) and 1.65 um here
xactb2 act_b act vdd vss sleep_inverter pw=2.10u nw=1.20u pl=0.15u

* sleep grant, held until vvdd is down even if SLEEP falls
* The release, SLEEP low through grant_r to grant, starts the wake, so its pull-up
* and grant's pull-down are wide.
* The grant also waits for done to fall, by when the output latches have taken a
* read's data, so Q shows that data before it is forced low.
* done_i must rise before act_q falls (one gate against two), so it keeps its drive
xdonei act_r_n done_i vdd vss sleep_inverter pw=0.53u nw=0.30u pl=0.15u
* g_sleep_n only lets grant_n rise at wake, off the critical path, so it is weak
xgsinv g_sleep g_sleep_n vdd vss sleep_inverter pw=0.30u nw=0.30u pl=0.30u
* grant_s = not (g_sleep_n or act_q or done_i), 1.2 um of gate
xgset_p1 gset_s1 g_sleep_n vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xgset_p2 gset_s2 act_q gset_s1 vdd sg13_lv_pmos w=1.35u l=0.13u
xgset_p3 grant_s done_i gset_s2 vdd sg13_lv_pmos w=1.35u l=0.13u
xgset_n1 grant_s g_sleep_n vss vss sg13_lv_nmos w=0.30u l=0.13u
xgset_n2 grant_s act_q vss vss sg13_lv_nmos w=0.30u l=0.13u
xgset_n3 grant_s done_i vss vss sg13_lv_nmos w=0.30u l=0.13u
* grant_r = not (sleep or vvdd_up), raised by the 2.1 and 1.8 um in series as SLEEP falls
xgrst_p1 grst_s1 sleep vdd vdd sg13_lv_pmos w=2.10u l=0.15u
xgrst_p2 grant_r vvdd_up grst_s1 vdd sg13_lv_pmos w=1.80u l=0.13u
xgrst_n1 grant_r sleep vss vss sg13_lv_nmos w=0.30u l=0.13u
xgrst_n2 grant_r vvdd_up vss vss sg13_lv_nmos w=0.30u l=0.13u
* grant drives 8.4 um. The 1.5 um pull-down takes it low at wake against a pull-up
* that grant_r has turned off. The 1.2 um pull-ups set it at sleep entry and are on in
* sleep, so their width costs no leakage. The feedback pull-down is of minimum size,
* so grant powers up set.
xgrq_p1 grq_s1 grant_r vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xgrq_p2 grant grant_n grq_s1 vdd sg13_lv_pmos w=1.20u l=0.13u
xgrq_n1 grant grant_r vss vss sg13_lv_nmos w=1.50u l=0.13u
xgrq_n2 grant grant_n vss vss sg13_lv_nmos w=0.15u l=0.13u
* grant_n drives 3.9 um and is taken low at sleep entry by 0.6 um. It only has to
* rise at wake before vvdd_up takes grant_r low again, 0.6 against 1.1 ns after SLEEP
* at ss_cold in the wake bench, so its pull-ups are long and grant_n powers up low.
xgrqn_p1 grqn_s1 grant_s vdd vdd sg13_lv_pmos w=0.90u l=0.20u
xgrqn_p2 grant_n grant grqn_s1 vdd sg13_lv_pmos w=0.90u l=0.20u
xgrqn_n1 grant_n grant_s vss vss sg13_lv_nmos w=0.60u l=0.13u
xgrqn_n2 grant_n grant vss vss sg13_lv_nmos w=0.60u l=0.13u

* rail sensors
* vvdd_up rises near 0.4 of vdd and releases the grant. rbl_ok rises once precharge
* has brought the replica bitline, the slowest line on the rail, to about 0.6 of vdd.
* long weak PMOS against a strong NMOS puts the trip low
xvlo vvdd vvdd_lo vdd vss sleep_inverter pw=0.15u nw=0.60u pl=0.50u
* vvdd_up's rise only ends grant_r, so a minimum pull-up serves
xvup vvdd_lo vvdd_up vdd vss sleep_inverter pw=0.15u pl=0.50u
* The replica bitline's sensor keeps the input load that the read timing was tuned
* with. Its long NMOS pulls rbl_low down slowly, so the next inverter trips high and
* rbl_low only has to fall a third of the way.
* In sleep the replica bitline floats near 40 mV, where the 0.5 um NMOS leaked 16 nA
* at ff_hot, so the sensor is footed by grant_n. The 1.5 um foot adds little to the
* 0.15 um device's resistance.
xrhi_p rbl_low rbl vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xrhi_n rbl_low rbl rhi_s vss sg13_lv_nmos w=0.15u l=0.50u
xrhi_f rhi_s grant_n vss vss sg13_lv_nmos w=1.50u l=0.13u
* 0.9 um over 0.15 um trips high
xrok rbl_low rbl_ok vdd vss sleep_inverter pw=0.90u nw=0.15u

* small stage and rail clamp, switched together
* Both are two gates from grant, so at wake the clamp lets go as the small stage
* turns on. At sleep entry the clamp waits for both header gates to be high.
* grant_b drives 9.2 um, and its pull-up starts the small stage at wake
xgrant_b grant grant_b vdd vss sleep_inverter pw=2.80u nw=0.80u pl=0.15u
* drives the small stage's gate, about 0.16 pF, with 4.8 um to turn it on at wake
xsmall grant_b small_n vdd vss sleep_inverter pw=3.60u nw=4.80u
* vclamp_n = not (grant and small_n and big_n)
* grant's pull-up releases the clamp at wake. small_n's only holds, since small_n
* falls after grant. The long narrow pull-down on big_n against big_n's 1.3 um pull-up
* trips near 0.8 of vdd, so the clamp waits until the large stage is off, not half on.
xvcl_pa vclamp_n grant vdd vdd sg13_lv_pmos w=1.05u l=0.15u
xvcl_pb vclamp_n small_n vdd vdd sg13_lv_pmos w=0.15u l=0.50u
xvcl_pc vclamp_n big_n vdd vdd sg13_lv_pmos w=1.30u l=0.20u
xvcl_na vclamp_n grant vcl_s1 vss sg13_lv_nmos w=0.60u l=0.13u
xvcl_nb vcl_s1 small_n vcl_s2 vss sg13_lv_nmos w=0.60u l=0.13u
xvcl_nc vcl_s2 big_n vss vss sg13_lv_nmos w=0.30u l=0.50u
* clamp gate of 4 um
xvclb vclamp_n vclamp vdd vss sleep_inverter pw=1.80u nw=1.20u

* rail restored, set once the replica bitline is up and the loop idle, cleared by the grant
* The replica bitline falls on every read, so the latch, not the sensor, holds the
* large stage on and READY high.
* ready_s_n into the latch's 2.0 um, whose 0.9 um stack sets ready_q
xrset rbl_ok grant_n idle ready_s_n vdd vss sleep_nand3 pw=0.45u nw=0.90u ncw=0.90u
* ready_q drives 6.2 um and is raised by its 1.4 um pull-up. The holding pull-up is
* 0.15 by 0.5 um, so ready_q powers up clear.
xrdyq ready_s_n ready_qn ready_q vdd vss sleep_nand2 pw=1.40u pl=0.15u pbw=0.15u pbl=0.50u nw=0.60u
* ready_qn only has to fall before the next read takes the replica bitline down, so
* its pull-down is small. Its feedback pull-up is twice grant_b's, so it powers up high.
xrdyqn ready_q grant_b ready_qn vdd vss sleep_nand2 pw=0.90u pbw=0.45u nw=0.30u

* large stage, a tapered driver into its 540 um gate, about 2.5 pF
* It waits for the restored rail, because at ff and -40 C the bitlines draw 7 mA
* through precharge once vvdd is full, on top of the small stage's current. The
* second stage is a NOR with small_n, and the last pull-down has a foot on small_n's
* complement, so both of the devices that are off in sleep sit in stacks and leak little.
* big_1 drives 10.5 um, and its 1.2 um pull-down passes ready_q on at wake
xbig1 ready_q big_1 vdd vss sleep_inverter pw=0.90u nw=1.20u
* big_2 drives 30 um, raised by two 9 um in series and dropped at sleep entry by 1.5 um
xbig2 big_1 small_n big_2 vdd vss sleep_nor2 pw=9.00u pbw=9.00u nw=1.50u
* The foot rises at wake more than 1 ns before big_2, so a long weak pull-up serves
xfoot small_n foot vdd vss sleep_inverter pw=0.60u nw=0.30u pl=0.30u
* The stack of two 18 um pulls 2.5 pF down in about 0.4 ns at ss_cold. A faster
* fall (24 um) took the supply to 10.6 mA at ff, 1.32 V and -40 C, as the bitlines'
* precharge current jumps with vvdd. In four fingers the stack leaks 10 nA at ff_hot
* against 15 nA for two 16 um in one, for 4% less drive at ss_cold and 2% more at
* ff and -40 C. The 12 um pull-up turns the stage off in about 0.3 ns at sleep entry.
xbig_p big_n big_2 vdd vdd sg13_lv_pmos w=12.0u l=0.13u
xbig_n big_n big_2 big_s vss sg13_lv_nmos w=18.0u l=0.13u ng=4
xbig_f big_s foot vss vss sg13_lv_nmos w=18.0u l=0.13u ng=4

* READY once the rail is restored, while the large stage turns on
* Waiting for the large stage's gate as well cost 0.7 ns of wake at ss_cold. The
* stage is fully on about 0.5 ns after ready_q, before the first edge that the
* 0.5 ns rule allows can draw an access's current, and the header's drop in that
* first access did not grow (doc/design_notes.md).
* ready_n drives 6.6 um; its pull-down is stacked because it is off in sleep
xrdyn ready_q ready_n vdd vss sleep_stacked_inverter pw=0.90u nw=1.20u
* drives the isolation, clamp and reset buffers and the gates that take READY here,
* 13.9 um, the control's 1.5 um and the port
xrdyb ready_n ready vdd vss sleep_inverter pw=4.20u nw=2.40u pl=0.15u
* rst drives the reset of sixteen output latches, 17.6 um. It falls 0.25 ns after
* READY at ss_cold in the wake bench, long before the first read's sae, so the
* pull-down is stacked.
xrstb ready rst vdd vss sleep_stacked_inverter pw=1.80u nw=0.60u

* isolation and word line clamps, released only with READY
* Released at the grant, the isolation would pass the collapsed data_n of the
* output latches to q while vvdd is still coming up.
* drives sixteen isolation NOR gates, about 38 um. The stacked pull-down releases Q
* 0.27 ns after READY at ss_cold in the wake bench, 2.5 ns before the first read's Q.
xisob ready iso vdd vss sleep_stacked_inverter pw=3.60u nw=1.20u
* seventeen clamp gates of 0.3 um, released 0.27 ns after READY, ahead of the first edge
xclb ready clamp vdd vss sleep_stacked_inverter pw=0.90u nw=0.30u
.ends sleep_control
