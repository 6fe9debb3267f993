* two-stage PMOS header and gated-rail clamp
.subckt header small_n big_n vclamp vvdd vdd vss

* small stage
* It alone charges the gated rail and, through precharge, every bitline from 0 V.
* The rail itself comes up within about 0.3 ns and then rests near 0.9 of vdd while
* the bitlines charge, so the stage's current is mostly the bitlines' precharge
* current. 64 um keeps the peak supply current near 8 mA at ff, 1.32 V and -40 C,
* the highest-current crossing, against the 10 mA inrush budget. We use 0.2 um
* rather than 0.13 um because it cuts the leakage per um by four.
xsmall vvdd small_n vdd vdd sg13_lv_pmos w=64u l=0.2u ng=16

* large stage
* Width holds the drop in a 3 to 5 mA access pulse under 3% of vdd at fs_hot and
* ff_hot. At 0.3 um the leakage for a given on resistance is about 3.5 times
* lower than at 0.13 um, and longer gates buy almost nothing more. The sleep
* current is still near 260 nA at ff_hot, above the 200 nA of the retention
* budget, because no lv width meets both that and the drop limit.
xbig vvdd big_n vdd vdd sg13_lv_pmos w=540u l=0.3u ng=108

* rail clamp
* Empties the gated rail in about 2 ns and holds vvdd within 0.1 mV of vss against
* the header leakage in sleep.
xclamp vvdd vclamp vss vss sg13_lv_nmos w=4u l=0.13u ng=2

.ends header
