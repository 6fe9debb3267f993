* access control on the gated rail

* input latch, transparent while hold is low
* The feedback is off while the latch is transparent, so it never fights the input
* and stays at minimum size. The input pair only drives the 1.5 um output inverter.
.subckt input_latch d hold hold_n q q_n vvdd vdd vss
xin_p1 in_p d vvdd vdd sg13_lv_pmos w=0.30u l=0.13u
xin_p2 q_n hold in_p vdd sg13_lv_pmos w=0.30u l=0.13u
xin_n2 q_n hold_n in_n vss sg13_lv_nmos w=0.20u l=0.13u
xin_n1 in_n d vss vss sg13_lv_nmos w=0.20u l=0.13u
xout_p q q_n vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xout_n q q_n vss vss sg13_lv_nmos w=0.60u l=0.13u
xfb_p1 fb_p q vvdd vdd sg13_lv_pmos w=0.15u l=0.13u
xfb_p2 q_n hold_n fb_p vdd sg13_lv_pmos w=0.15u l=0.13u
xfb_n2 q_n hold fb_n vss sg13_lv_nmos w=0.15u l=0.13u
xfb_n1 fb_n q vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends input_latch

.subckt control act we a0 a1 a2 a3 done rwl ready al0 al1 al2 al3 hold hold_n wl_en wl_reset_n pre_n wr_en sae sae_n finished idle vvdd vdd vss

* access state from the always-on side
* act_n drives the word line enable and the hold inverter, about 14 um
xact_p act_n act vvdd vdd sg13_lv_pmos w=3.60u l=0.13u
xact_n act_n act vss vss sg13_lv_nmos w=2.40u l=0.13u
xhold_p hold act_n vvdd vdd sg13_lv_pmos w=1.80u l=0.13u
xhold_n hold act_n vss vss sg13_lv_nmos w=1.20u l=0.13u
xholdn_p hold_n hold vvdd vdd sg13_lv_pmos w=1.80u l=0.13u
xholdn_n hold_n hold vss vss sg13_lv_nmos w=1.20u l=0.13u

* input latches, closed for the whole access
* Address and write enable settle through them before act rises, so
* wl_en is always the last input to reach the decoder.
xlatch_a0 a0 hold hold_n al0 al0_n vvdd vdd vss input_latch
xlatch_a1 a1 hold hold_n al1 al1_n vvdd vdd vss input_latch
xlatch_a2 a2 hold hold_n al2 al2_n vvdd vdd vss input_latch
xlatch_a3 a3 hold hold_n al3 al3_n vvdd vdd vss input_latch
xlatch_we we hold hold_n we_l rd_n vvdd vdd vss input_latch
xrd_p rd we_l vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xrd_n rd we_l vss vss sg13_lv_nmos w=0.60u l=0.13u

* write timer, done delayed by two small inverters
* At sf_cold done rises about 65 ps before the far cell has flipped, and a cell at
* 6 sigma of the write's worst direction flips 60 ps later still. The timer's 80 ps
* and the latch raise finish about 140 ps after that cell's flip, and the word line
* falls about 290 ps after finish. The first stage's NMOS edge slows with the access
* devices at ss and sf.
xwt1_p write_late_n done vvdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwt1_n write_late_n done vss vss sg13_lv_nmos w=0.15u l=0.13u
xwt2_p write_late write_late_n vvdd vdd sg13_lv_pmos w=0.60u l=0.13u
xwt2_n write_late write_late_n vss vss sg13_lv_nmos w=0.40u l=0.13u

* done latch, finish = act and (done and rd or write_late and we_l or finish)
* Set at done on reads and at the write timer on writes, cleared only when act falls.
* It ends the word line, holds it off while the replica bitline recovers and done
* falls again, and holds sae. done sits next to the output, act below.
xfin_nd finish_n done fin_s1 vss sg13_lv_nmos w=1.50u l=0.13u
xfin_nr fin_s1 rd fin_s0 vss sg13_lv_nmos w=1.50u l=0.13u
* The write branch is as wide as the read branch, so the delay stays in the timer.
* we_l sits next to the output, so a read sees one idle drain there, not the
* write_late device switching on (4 ps of read word line against 12 ps at ss_cold).
xfin_nw finish_n we_l fin_s2 vss sg13_lv_nmos w=1.50u l=0.13u
xfin_nl fin_s2 write_late fin_s0 vss sg13_lv_nmos w=1.50u l=0.13u
xfin_nf finish_n finish fin_s0 vss sg13_lv_nmos w=0.60u l=0.13u
xfin_na fin_s0 act vss vss sg13_lv_nmos w=2.00u l=0.13u
xfin_pa finish_n act vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xfin_pd fin_p1 done vvdd vdd sg13_lv_pmos w=0.45u l=0.13u
xfin_pr fin_p1 rd vvdd vdd sg13_lv_pmos w=0.45u l=0.13u
xfin_pl fin_p2 write_late fin_p1 vdd sg13_lv_pmos w=0.45u l=0.13u
xfin_pw fin_p2 we_l fin_p1 vdd sg13_lv_pmos w=0.45u l=0.13u
xfin_pf finish_n finish fin_p2 vdd sg13_lv_pmos w=0.45u l=0.13u
* drives wl_en's 8 um series PMOS and 3 um pull-down, the word line reset's 5.6 um,
* the sae hold and the release NAND, about 17 um
xfinish_p finish finish_n vvdd vdd sg13_lv_pmos w=4.00u l=0.13u
xfinish_n finish finish_n vss vss sg13_lv_nmos w=2.70u l=0.13u

* sense enable on reads, only while act and never before READY
* go is settled long before done, so done reaches sae through a two-high NAND and
* one NAND whose single 24 um PMOS drives the sixteen amplifiers' tails, isolation and
* latch restore gates, about 43 um. The finish latch holds sae through the replica's
* recovery.
* go drives the fast and held NANDs, 8.3 um
xgo_pr go_n rd vvdd vdd sg13_lv_pmos w=0.45u l=0.13u
xgo_py go_n ready vvdd vdd sg13_lv_pmos w=0.45u l=0.13u
xgo_pa go_n act vvdd vdd sg13_lv_pmos w=0.45u l=0.13u
xgo_nr go_n rd go_s1 vss sg13_lv_nmos w=0.60u l=0.13u
xgo_ny go_s1 ready go_s2 vss sg13_lv_nmos w=0.60u l=0.13u
xgo_na go_s2 act vss vss sg13_lv_nmos w=0.60u l=0.13u
xgoinv_p go go_n vvdd vdd sg13_lv_pmos w=1.80u l=0.13u
xgoinv_n go go_n vss vss sg13_lv_nmos w=1.20u l=0.13u
* fast_n: two 6 um in series pull the 24 um sae PMOS in one gate from done. Its
* pull-ups only restore fast_n between accesses, so they are small.
xfast_pd fast_n done vvdd vdd sg13_lv_pmos w=0.60u l=0.13u
xfast_pg fast_n go vvdd vdd sg13_lv_pmos w=1.20u l=0.13u
xfast_nd fast_n done fast_s vss sg13_lv_nmos w=6.00u l=0.13u
xfast_ng fast_s go vss vss sg13_lv_nmos w=6.00u l=0.13u
* held_n holds sae through the 3 um PMOS once done falls; nothing on it is fast
xheld_pf held_n finish vvdd vdd sg13_lv_pmos w=0.45u l=0.13u
xheld_pg held_n go vvdd vdd sg13_lv_pmos w=0.45u l=0.13u
xheld_nf held_n finish held_s vss sg13_lv_nmos w=0.60u l=0.13u
xheld_ng held_s go vss vss sg13_lv_nmos w=0.60u l=0.13u
* sae falls with act through two 4.8 um in series, 0.5 to 1.1 ns after the
* output latches have settled (latch_margin_ps), so the stack needs no more width
xsae_pf sae fast_n vvdd vdd sg13_lv_pmos w=24.0u l=0.13u
xsae_ph sae held_n vvdd vdd sg13_lv_pmos w=3.00u l=0.13u
xsae_nf sae fast_n sae_s vss sg13_lv_nmos w=4.80u l=0.13u
xsae_nh sae_s held_n vss vss sg13_lv_nmos w=4.80u l=0.13u
* sae held low until READY
* While vvdd ramps the NANDs above lag the rail and the wide PMOS lets sae follow it
* to about 0.3 V. ready_n is made on the always-on supply, so it is high from the
* start of a wake; it costs one small inverter's leakage in sleep.
xrdyn_p ready_n ready vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xrdyn_n ready_n ready vss vss sg13_lv_nmos w=0.15u l=0.13u
xsae_nr sae ready_n vss vss sg13_lv_nmos w=1.20u l=0.13u

* output latches open only after sae has reached the amplifiers
* sae_n drives the set and reset gates of sixteen output latches, about 38 um
xsaen_p sae_n sae vvdd vdd sg13_lv_pmos w=2.70u l=0.13u
xsaen_n sae_n sae vss vss sg13_lv_nmos w=1.80u l=0.13u

* word line reset, one gate after finish
* It pulls the five high predecode outputs of the decoder up against their NAND3
* stacks, so the word line does not wait for wl_en to discharge its 39 um of NAND3
* gates. It drives the five NAND feet (3 um) and pull-ups (1.5 um), 22.5 um of gate.
xwlr_p wl_reset_n finish vvdd vdd sg13_lv_pmos w=2.40u l=0.13u
xwlr_n wl_reset_n finish vss vss sg13_lv_nmos w=3.20u l=0.13u

* word line enable, act and not finish, into five NAND3s of the decoder, about 39 um
* act_n sits next to the output, finish is already low when an access starts.
xwl_pf wl_s finish vvdd vdd sg13_lv_pmos w=8.00u l=0.13u
xwl_pa wl_en act_n wl_s vdd sg13_lv_pmos w=8.00u l=0.13u
xwl_na wl_en act_n vss vss sg13_lv_nmos w=2.40u l=0.13u
xwl_nf wl_en finish vss vss sg13_lv_nmos w=3.00u l=0.13u

* word lines gone, sensed at the far end of the replica word line
* A small PMOS against a wide NMOS trips at 0.38 to 0.47 of the supply, about the
* access devices' threshold, so precharge and the write drivers' release wait until
* they are off. A long 0.15 um PMOS tripped lower but took 0.4 ns to rise.
xrwl_p rwl_off rwl vvdd vdd sg13_lv_pmos w=0.45u l=0.13u
xrwl_n rwl_off rwl vss vss sg13_lv_nmos w=2.00u l=0.13u
xrel_p1 release_n finish vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xrel_p2 release_n rwl_off vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xrel_n1 release_n finish rel_s vss sg13_lv_nmos w=0.90u l=0.13u
xrel_n2 rel_s rwl_off vss vss sg13_lv_nmos w=0.90u l=0.13u
* the access is over, to the always-on access state, which resets act from it
xfdn_p finished release_n vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xfdn_n finished release_n vss vss sg13_lv_nmos w=0.60u l=0.13u

* write enable, held until the word lines are gone, drives 38 um of bitline pull-downs
xwr_pa wr_g act vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xwr_pw wr_g we_l vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xwr_pr wr_g release_n vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xwr_na wr_g act wr_s1 vss sg13_lv_nmos w=1.80u l=0.13u
xwr_nw wr_s1 we_l wr_s2 vss sg13_lv_nmos w=1.80u l=0.13u
xwr_nr wr_s2 release_n vss vss sg13_lv_nmos w=1.80u l=0.13u
xwrb_p wr_en wr_g vvdd vdd sg13_lv_pmos w=5.40u l=0.13u
xwrb_n wr_en wr_g vss vss sg13_lv_nmos w=3.60u l=0.13u

* done reset while precharge is on
* The detector's long NMOS alone took done down 0.9 to 1.0 ns after the replica
* bitline was restored. This one is ratioed against the detector's 4 um PMOS, so done
* falls within a gate of precharge even while the replica bitline is still low. In a
* wake at ss_cold done peaks near half supply for about 0.2 ns as the rail ramps, with
* act held clear. Its drain adds about 1 fF to done, which the read timing carries.
xdrst_p pre_on pre_n vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xdrst_n pre_on pre_n vss vss sg13_lv_nmos w=0.60u l=0.13u
xdone_rst done pre_on vss vss sg13_lv_nmos w=3.00u l=0.13u

* loop idle, to the always-on clock gating, which re-arms only on it
* write_late is done after two inverters, so its fall also says done is low.
xidle_pl idle_s write_late vvdd vdd sg13_lv_pmos w=0.60u l=0.13u
xidle_ps idle sae idle_s vdd sg13_lv_pmos w=0.60u l=0.13u
xidle_nl idle write_late vss vss sg13_lv_nmos w=0.30u l=0.13u
xidle_ns idle sae vss vss sg13_lv_nmos w=0.30u l=0.13u

* precharge, off with act, back once the word lines are gone and the write drivers off
* pre_n = act and (release_n or wr_en), so on a write precharge follows wr_en falling.
xpb_na pre_b act pb_s vss sg13_lv_nmos w=1.80u l=0.13u
xpb_nr pb_s release_n vss vss sg13_lv_nmos w=1.80u l=0.13u
xpb_nw pb_s wr_en vss vss sg13_lv_nmos w=0.90u l=0.13u
* the series pull-up starts precharge, so it is twice the width of the others
xpb_pa pre_b act vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xpb_pr pb_p release_n vvdd vdd sg13_lv_pmos w=1.80u l=0.13u
xpb_pw pre_b wr_en pb_p vdd sg13_lv_pmos w=1.80u l=0.13u
* drives about 30 um of precharge and latch restore gates; its rise ends precharge ahead of the word line
xpre_p pre_n pre_b vvdd vdd sg13_lv_pmos w=5.40u l=0.13u
xpre_n pre_n pre_b vss vss sg13_lv_nmos w=2.40u l=0.13u
.ends control
