* write driver with data latch
.subckt write_driver d hold hold_n wr_en bl blb vvdd vdd vss

* data latch, transparent while idle (hold low)
xin_p1 in_p d vvdd vdd sg13_lv_pmos w=0.30u l=0.13u
xin_p2 data_n hold in_p vdd sg13_lv_pmos w=0.30u l=0.13u
xin_n2 data_n hold_n in_n vss sg13_lv_nmos w=0.20u l=0.13u
xin_n1 in_n d vss vss sg13_lv_nmos w=0.20u l=0.13u
xinv_p data data_n vvdd vdd sg13_lv_pmos w=0.45u l=0.13u
xinv_n data data_n vss vss sg13_lv_nmos w=0.30u l=0.13u
* feedback is minimum size so the input stage wins at the next transparent phase
xfb_p1 fb_p data vvdd vdd sg13_lv_pmos w=0.15u l=0.13u
xfb_p2 data_n hold_n fb_p vdd sg13_lv_pmos w=0.15u l=0.13u
xfb_n2 data_n hold fb_n vss sg13_lv_nmos w=0.15u l=0.13u
xfb_n1 fb_n data vss vss sg13_lv_nmos w=0.15u l=0.13u

* bitline pull-downs, a stack of two 1.2 um devices pulls 23 fF to 10% in about 0.1 ns at tt
xbl_en bl wr_en bl_s vss sg13_lv_nmos w=1.20u l=0.13u
xbl_d bl_s data_n vss vss sg13_lv_nmos w=1.20u l=0.13u
xblb_en blb wr_en blb_s vss sg13_lv_nmos w=1.20u l=0.13u
xblb_d blb_s data vss vss sg13_lv_nmos w=1.20u l=0.13u
.ends write_driver
