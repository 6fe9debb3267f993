* two-stage PMOS header and gated-rail clamp
.subckt header small_n big_n vclamp vvdd vdd vss

* small stage
* Sized so that the slow NAND2 that drives small_n still brings vvdd to 95% in
* about 1.3 ns at ss_cold, while inrush stays near 3 mA at ff_hot. We use 0.2 um
* rather than 0.13 um because it cuts the leakage per um by four for a gate the
* driver can still pull down in time.
xsmall vvdd small_n vdd vdd sg13_lv_pmos w=40u l=0.2u ng=10

* large stage
* Width holds the drop in a 3 to 5 mA access pulse under 3% of vdd at fs_hot and
* ff_hot. At 0.3 um the leakage for a given on resistance is about 3.5 times
* lower than at 0.13 um, and longer gates buy almost nothing more. The sleep
* current is still near 260 nA at ff_hot, above the 200 nA of the retention
* budget, because no lv width meets both that and the drop limit.
xbig vvdd big_n vdd vdd sg13_lv_pmos w=540u l=0.3u ng=108

* rail clamp
* Empties 1 pF in under 2 ns and holds vvdd within 0.1 mV of vss against the
* header leakage in sleep.
xclamp vvdd vclamp vss vss sg13_lv_nmos w=4u l=0.13u ng=2

.ends header
