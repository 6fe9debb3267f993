* murrep bitcell write margin
.include ../cells/bitcell.sp

* Write margin is the highest bitline voltage, at the cell's bitline pin, that
* still flips the cell with the word line at the supply and the other bitline
* at the supply. Both data states are written and the worse one is printed.

vsupply vdd 0 {vdd}
xrwl vdd wl 0 rsil w=0.5u l=1u
xcell bl blb wl vdd 0 bitcell

* bitline drivers
* One sweep of s runs four phases, so every flip starts from a state the
* sweep itself wrote: blb rises from 0 (writes q high), bl falls (writes q
* low), bl rises again, blb falls (writes q high).
vstep s 0 0
bdrivebl drivebl 0 v = v(vdd) * (v(s) < 1 ? 1 : v(s) < 2 ? 2 - v(s) : v(s) < 3 ? v(s) - 2 : 1)
bdriveblb driveblb 0 v = v(vdd) * (v(s) < 1 ? v(s) : v(s) < 3 ? 1 : 4 - v(s))
xrbl drivebl bl 0 rsil w=0.5u l=1u
xrblb driveblb blb 0 rsil w=0.5u l=1u

.control
dc vstep 0 4 0.001
let high = v(xcell.q) gt v(xcell.qb)
let ph2 = (v(s) gt 1) * (v(s) le 2)
let ph4 = (v(s) gt 3) * (v(s) le 4)

* written states at the end of phases 1 and 3
let end1 = (v(s) gt 0.95) * (v(s) le 1)
let end3 = (v(s) gt 2.95) * (v(s) le 3)
let held1 = vecmin(high * end1 + (1 - end1))
let held0 = vecmin((1 - high) * end3 + (1 - end3))

* highest flipping bitline voltage in each state
let margin0 = held1 * vecmax(ph2 * (1 - high) * v(bl))
let margin1 = held0 * vecmax(ph4 * high * v(blb))
print held1 held0 margin0 margin1
let wm = 1000 * min(margin0, margin1)
echo "write_margin_mv = $&wm"
rusage time
.endc
.end
