* bitline precharge and equaliser
* junctions as drawn in the column
.subckt precharge bl blb pre_n vvdd vdd
* restores a fully written 23 fF bitline to 95% in about 0.3 ns at ss_cold
xpre_l bl pre_n vvdd vdd sg13_lv_pmos w=0.50u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u
xpre_r blb pre_n vvdd vdd sg13_lv_pmos w=0.50u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u
* equaliser only removes the last few mV, so it stays small
xeq bl pre_n blb vdd sg13_lv_pmos w=0.30u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u
.ends precharge
