* murrep bitcell read static noise margin
.include ../cells/bitcell.sp

* read bias
vsupply vdd 0 {vdd}
xrwl vdd wl 0 rsil w=0.5u l=1u
xrbl vdd bl 0 rsil w=0.5u l=1u
xrblb vdd blb 0 rsil w=0.5u l=1u
xcell bl blb wl vdd 0 bitcell

* rotated-axis forcing
* Each half-curve is traced on the same cell by forcing one storage node on the
* line q - qb = w * vdd. The forcing resistor is switched by alter, so both
* curves see the same mismatch draw.
vsweep w 0 0
bforceq forceq 0 v = v(xcell.qb) + v(w) * v(vdd)
bforceqb forceqb 0 v = v(xcell.q) - v(w) * v(vdd)
rforceq forceq xcell.q 1e18
rforceqb forceqb xcell.qb 1e18

.control
alter rforceq 1e-3
dc vsweep -1 1 0.005
set rightplot = $curplot
alter rforceq 1e18
alter rforceqb 1e-3
dc vsweep -1 1 0.005

* lobe squares
* On a line of constant q - qb the side of the square is the difference of
* the two curves in q. Each lobe is searched on its own half only, because
* beyond the stable points the curves separate again by the read disturb
* voltage, which can exceed a small lobe.
let diff = {$rightplot}.v(xcell.q) - v(xcell.q)
let lowlobe = vecmax(diff * (v(w) le 0) - (v(w) gt 0))
let highlobe = vecmax(-diff * (v(w) ge 0) - (v(w) lt 0))
print lowlobe highlobe
let rsnm = 1000 * min(lowlobe, highlobe)
echo "rsnm_mv = $&rsnm"
rusage time
.endc
.end
