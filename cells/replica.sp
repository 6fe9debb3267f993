* replica bitline, its cells and the detector
.subckt replica rwl pre_n rbl done vvdd vdd vss

* replica cells
* Each is the bitline half of a bitcell with its storage node held at 0 by wiring
* (pull-down gate on vdd), so power-up leaves no random state. All sixteen sit on
* rwl: the replica bitline reaches the detector's trip within about 50 ps of the
* word line, so the split at sae is set by the three gates after it, and the
* mean of sixteen cells tracks the corner with little mismatch of its own.
xax0 rbl rwl node0 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd0 node0 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax1 rbl rwl node1 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd1 node1 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax2 rbl rwl node2 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd2 node2 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax3 rbl rwl node3 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd3 node3 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax4 rbl rwl node4 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd4 node4 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax5 rbl rwl node5 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd5 node5 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax6 rbl rwl node6 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd6 node6 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax7 rbl rwl node7 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd7 node7 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax8 rbl rwl node8 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd8 node8 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax9 rbl rwl node9 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd9 node9 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax10 rbl rwl node10 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd10 node10 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax11 rbl rwl node11 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd11 node11 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax12 rbl rwl node12 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd12 node12 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax13 rbl rwl node13 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd13 node13 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax14 rbl rwl node14 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd14 node14 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax15 rbl rwl node15 vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd15 node15 vdd vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u

* precharge, as one side of a column
xpre rbl pre_n vvdd vdd sg13_lv_pmos w=0.50u l=0.13u

* detector, a skewed inverter that trips at 0.53 (ss_cold) to 0.68 (ff_hot) of vvdd
* The wide PMOS raises done within a few tens of ps of the crossing into the sae
* gate's 6 um, and the long NMOS only holds done low while idle. A higher trip needs
* a reference, because the PMOS threshold alone sets it at the cold corners.
xdet_p done rbl vvdd vdd sg13_lv_pmos w=4.00u l=0.13u
xdet_n done rbl vss vss sg13_lv_nmos w=0.15u l=0.50u
.ends replica
