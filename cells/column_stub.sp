* column with one real cell in row 15, the other fifteen as bitline load
.subckt column_stub bl blb wl15 pre_n sae out outb vvdd vdd vss
xcell15 bl blb wl15 vdd vss bitcell

* fifteen unselected access devices on each bitline as one device, junctions summed
xload_bl bl vss vss vss sg13_lv_nmos w=4.65u l=0.13u ad=0.884p pd=10.4u as=0.884p ps=10.4u
xload_blb blb vss vss vss sg13_lv_nmos w=4.65u l=0.13u ad=0.884p pd=10.4u as=0.884p ps=10.4u

xprecharge bl blb pre_n vvdd vdd precharge
xsense bl blb sae pre_n out outb vvdd vdd vss sense_amp
.ends column_stub
