* access control on the gated rail
.subckt control act we a0 a1 a2 a3 done al0 al1 al2 al3 hold hold_n wl_en pre_n wr_en sae sae_n vvdd vdd vss

* access state from the always-on side
xact_p act_n act vvdd vdd sg13_lv_pmos w=1.80u l=0.13u
xact_n act_n act vss vss sg13_lv_nmos w=1.20u l=0.13u
xhold_p hold act_n vvdd vdd sg13_lv_pmos w=1.80u l=0.13u
xhold_n hold act_n vss vss sg13_lv_nmos w=1.20u l=0.13u
xholdn_p hold_n hold vvdd vdd sg13_lv_pmos w=1.80u l=0.13u
xholdn_n hold_n hold vss vss sg13_lv_nmos w=1.20u l=0.13u

* input latches, transparent while idle, closed for the whole access
* Address and write enable settle through them before act rises, so
* wl_en is always the last input to reach the decoder.
xla0_ip1 la0_ip a0 vvdd vdd sg13_lv_pmos w=0.30u l=0.13u
xla0_ip2 al0_n hold la0_ip vdd sg13_lv_pmos w=0.30u l=0.13u
xla0_in2 al0_n hold_n la0_in vss sg13_lv_nmos w=0.20u l=0.13u
xla0_in1 la0_in a0 vss vss sg13_lv_nmos w=0.20u l=0.13u
xla0_op al0 al0_n vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xla0_on al0 al0_n vss vss sg13_lv_nmos w=0.60u l=0.13u
xla0_fp1 la0_fp al0 vvdd vdd sg13_lv_pmos w=0.15u l=0.13u
xla0_fp2 al0_n hold_n la0_fp vdd sg13_lv_pmos w=0.15u l=0.13u
xla0_fn2 al0_n hold la0_fn vss sg13_lv_nmos w=0.15u l=0.13u
xla0_fn1 la0_fn al0 vss vss sg13_lv_nmos w=0.15u l=0.13u

xla1_ip1 la1_ip a1 vvdd vdd sg13_lv_pmos w=0.30u l=0.13u
xla1_ip2 al1_n hold la1_ip vdd sg13_lv_pmos w=0.30u l=0.13u
xla1_in2 al1_n hold_n la1_in vss sg13_lv_nmos w=0.20u l=0.13u
xla1_in1 la1_in a1 vss vss sg13_lv_nmos w=0.20u l=0.13u
xla1_op al1 al1_n vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xla1_on al1 al1_n vss vss sg13_lv_nmos w=0.60u l=0.13u
xla1_fp1 la1_fp al1 vvdd vdd sg13_lv_pmos w=0.15u l=0.13u
xla1_fp2 al1_n hold_n la1_fp vdd sg13_lv_pmos w=0.15u l=0.13u
xla1_fn2 al1_n hold la1_fn vss sg13_lv_nmos w=0.15u l=0.13u
xla1_fn1 la1_fn al1 vss vss sg13_lv_nmos w=0.15u l=0.13u

xla2_ip1 la2_ip a2 vvdd vdd sg13_lv_pmos w=0.30u l=0.13u
xla2_ip2 al2_n hold la2_ip vdd sg13_lv_pmos w=0.30u l=0.13u
xla2_in2 al2_n hold_n la2_in vss sg13_lv_nmos w=0.20u l=0.13u
xla2_in1 la2_in a2 vss vss sg13_lv_nmos w=0.20u l=0.13u
xla2_op al2 al2_n vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xla2_on al2 al2_n vss vss sg13_lv_nmos w=0.60u l=0.13u
xla2_fp1 la2_fp al2 vvdd vdd sg13_lv_pmos w=0.15u l=0.13u
xla2_fp2 al2_n hold_n la2_fp vdd sg13_lv_pmos w=0.15u l=0.13u
xla2_fn2 al2_n hold la2_fn vss sg13_lv_nmos w=0.15u l=0.13u
xla2_fn1 la2_fn al2 vss vss sg13_lv_nmos w=0.15u l=0.13u

xla3_ip1 la3_ip a3 vvdd vdd sg13_lv_pmos w=0.30u l=0.13u
xla3_ip2 al3_n hold la3_ip vdd sg13_lv_pmos w=0.30u l=0.13u
xla3_in2 al3_n hold_n la3_in vss sg13_lv_nmos w=0.20u l=0.13u
xla3_in1 la3_in a3 vss vss sg13_lv_nmos w=0.20u l=0.13u
xla3_op al3 al3_n vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xla3_on al3 al3_n vss vss sg13_lv_nmos w=0.60u l=0.13u
xla3_fp1 la3_fp al3 vvdd vdd sg13_lv_pmos w=0.15u l=0.13u
xla3_fp2 al3_n hold_n la3_fp vdd sg13_lv_pmos w=0.15u l=0.13u
xla3_fn2 al3_n hold la3_fn vss sg13_lv_nmos w=0.15u l=0.13u
xla3_fn1 la3_fn al3 vss vss sg13_lv_nmos w=0.15u l=0.13u

xlwe_ip1 lwe_ip we vvdd vdd sg13_lv_pmos w=0.30u l=0.13u
xlwe_ip2 rd_l hold lwe_ip vdd sg13_lv_pmos w=0.30u l=0.13u
xlwe_in2 rd_l hold_n lwe_in vss sg13_lv_nmos w=0.20u l=0.13u
xlwe_in1 lwe_in we vss vss sg13_lv_nmos w=0.20u l=0.13u
xlwe_op we_l rd_l vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xlwe_on we_l rd_l vss vss sg13_lv_nmos w=0.60u l=0.13u
xlwe_fp1 lwe_fp we_l vvdd vdd sg13_lv_pmos w=0.15u l=0.13u
xlwe_fp2 rd_l hold_n lwe_fp vdd sg13_lv_pmos w=0.15u l=0.13u
xlwe_fn2 rd_l hold lwe_fn vss sg13_lv_nmos w=0.15u l=0.13u
xlwe_fn1 lwe_fn we_l vss vss sg13_lv_nmos w=0.15u l=0.13u

* word line enable, drives seventeen decoder inputs
xwl_p wl_en act_n vvdd vdd sg13_lv_pmos w=3.60u l=0.13u
xwl_n wl_en act_n vss vss sg13_lv_nmos w=2.40u l=0.13u

* precharge release, drives 21 um of precharge gates
xpre_p pre_n act_n vvdd vdd sg13_lv_pmos w=3.60u l=0.13u
xpre_n pre_n act_n vss vss sg13_lv_nmos w=2.40u l=0.13u

* write enable, drives 38 um of bitline pull-down gates
xwr_p1 wr_g act vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xwr_p2 wr_g we_l vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xwr_n1 wr_g act wr_s vss sg13_lv_nmos w=1.20u l=0.13u
xwr_n2 wr_s we_l vss vss sg13_lv_nmos w=1.20u l=0.13u
xwrb_p wr_en wr_g vvdd vdd sg13_lv_pmos w=5.40u l=0.13u
xwrb_n wr_en wr_g vss vss sg13_lv_nmos w=3.60u l=0.13u

* sense enable, done on reads only
* sae follows done, so it falls while precharge restores the bitlines and the
* amplifier's isolation gates reconnect then, not at the next word line.
xse_p1 se_n done vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xse_p2 se_n rd_l vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xse_n1 se_n done se_s vss sg13_lv_nmos w=1.20u l=0.13u
xse_n2 se_s rd_l vss vss sg13_lv_nmos w=1.20u l=0.13u
* drives sixteen amplifier tails and isolation gates, about 35 um
xsae_p sae se_n vvdd vdd sg13_lv_pmos w=5.40u l=0.13u
xsae_n sae se_n vss vss sg13_lv_nmos w=3.60u l=0.13u
* output latches open only after sae has reached the amplifiers
xsaen_p sae_n sae vvdd vdd sg13_lv_pmos w=2.70u l=0.13u
xsaen_n sae_n sae vss vss sg13_lv_nmos w=1.80u l=0.13u
.ends control
