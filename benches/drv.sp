* murrep bitcell data retention voltage
.include ../cells/bitcell.sp

* Near retention the cell's subthreshold currents at the cold corners fall to
* femtoamperes, so the default gmin of 1e-12 S would decide the state on its
* own. It is lowered by six decades here.
.option gmin=1e-18 abstol=1e-15

* retention bias
varray vdd 0 {vdd}
xrwl 0 wl 0 rsil w=0.5u l=1u
xrbl vdd bl 0 rsil w=0.5u l=1u
xrblb vdd blb 0 rsil w=0.5u l=1u
xcell bl blb wl vdd 0 bitcell

* rotated-axis forcing, as in the read margin bench
vsweep w 0 0
bforceq forceq 0 v = v(xcell.qb) + v(w) * v(vdd)
bforceqb forceqb 0 v = v(xcell.q) - v(w) * v(vdd)
rforceq forceq xcell.q 1e18
rforceqb forceqb xcell.qb 1e18

* The array supply is bisected between 0 and the corner supply. A hold margin
* under 1 mV counts as lost, because a collapsed lobe still leaves sub-mV
* differences between the curves near the rails. A cell that fails even at
* the corner supply is reported at that supply.
.control
let top = @varray[dc]
let low = 0
let high = top
let supply = top
let passed = 0
repeat 12
  alter varray dc = $&supply
  alter rforceqb 1e18
  alter rforceq 1e-3
  dc vsweep -1 1 0.005
  set rightplot = $curplot
  alter rforceq 1e18
  alter rforceqb 1e-3
  dc vsweep -1 1 0.005
  let diff = {$rightplot}.v(xcell.q) - v(xcell.q)
  let lowlobe = vecmax(diff * (v(w) le 0) - (v(w) gt 0))
  let highlobe = vecmax(-diff * (v(w) ge 0) - (v(w) lt 0))
  let hold = min(lowlobe, highlobe)
  if hold > 0.001
    let high = supply
    let passed = 1
  else
    let low = supply
  end
  destroy $rightplot
  destroy $curplot
  let supply = (low + high) / 2
end
let drv = 1000 * (passed * high + (1 - passed) * top)
echo "drv_mv = $&drv"
rusage time
.endc
.end
