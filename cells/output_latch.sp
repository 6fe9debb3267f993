* read data latch and output isolation
.subckt output_latch out outb sae_n rst iso q vvdd vdd vss

* set and reset only while sae is high
* The amplifier outputs follow the bitlines while sae is low, and a write pulls one
* to 0, so they are gated here to keep q to reads alone. The series PMOS are three
* times the NMOS so set and reset rise about as fast as an inverter's output.
xset_p1 set_p sae_n vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xset_p2 set outb set_p vdd sg13_lv_pmos w=0.90u l=0.13u
xset_n1 set sae_n vss vss sg13_lv_nmos w=0.30u l=0.13u
xset_n2 set outb vss vss sg13_lv_nmos w=0.30u l=0.13u
xrst_p1 reset_p sae_n vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xrst_p2 reset out reset_p vdd sg13_lv_pmos w=0.90u l=0.13u
xrst_n1 reset sae_n vss vss sg13_lv_nmos w=0.30u l=0.13u
xrst_n2 reset out vss vss sg13_lv_nmos w=0.30u l=0.13u

* NOR latch, data = NOR(reset, data_n, rst) and data_n = NOR(set, data)
* The 0.2 um pull-downs of a set or reset win over the held side's series PMOS
* at once, and the small stacks keep sae_n's load low.
xd_p1 d_p1 reset vvdd vdd sg13_lv_pmos w=0.90u l=0.13u
xd_p2 d_p2 data_n d_p1 vdd sg13_lv_pmos w=0.90u l=0.13u
xd_p3 data rst d_p2 vdd sg13_lv_pmos w=0.90u l=0.13u
xd_n1 data reset vss vss sg13_lv_nmos w=0.20u l=0.13u
xd_n2 data data_n vss vss sg13_lv_nmos w=0.20u l=0.13u
xd_n3 data rst vss vss sg13_lv_nmos w=0.20u l=0.13u
xdb_p1 db_p1 set vvdd vdd sg13_lv_pmos w=0.60u l=0.13u
xdb_p2 data_n data db_p1 vdd sg13_lv_pmos w=0.60u l=0.13u
xdb_n1 data_n set vss vss sg13_lv_nmos w=0.20u l=0.13u
xdb_n2 data_n data vss vss sg13_lv_nmos w=0.20u l=0.13u

* isolation on the always-on supply, q = NOR(data_n, iso)
* With iso high the series PMOS is off, so a collapsing data_n draws no current.
* The stacked PMOS are three times the NMOS so q rises about as fast as it falls
* into the kit flip-flop's D pin. Sixteen of them leak in sleep, so no wider.
xq_p1 q_p iso vdd vdd sg13_lv_pmos w=1.80u l=0.13u
xq_p2 q data_n q_p vdd sg13_lv_pmos w=1.80u l=0.13u
xq_n1 q iso vss vss sg13_lv_nmos w=0.60u l=0.13u
xq_n2 q data_n vss vss sg13_lv_nmos w=0.60u l=0.13u
.ends output_latch
