# Design notes

Each design failure met on the way, with its cause and fix. Figures name the run that showed them.

## First cut of the whole macro

**The two-cycle pilot took 225 s of CPU for 46 ns.** The transient was given a 10 ps print step, and ngspice caps its largest step at the print step, so every idle nanosecond cost a hundred steps. The benches now ask for a 0.5 ns print step and let the step control shrink the step at the edges. The same pilot then took 40 s (`signoff sim signoff/murrep.toml pilot --corner tt`).

**Figures measured in the netlist were not visible to the checks.** `.meas` results are printed but are not vectors in the `.control` block, so `let bit_errors = ...` failed. The measurements moved into the `.control` block as `meas` commands.

**Comparisons in `.control` wrote files.** `<` and `>` are redirections in the ngspice command language, so `(q1 > half)` tried to write a file named `half)`. The checks use `lt` and `gt`.

**Q followed the written data on writes.** The sense amplifier isolates its latch with PMOS pass gates, so while sae is low its outputs follow the bitlines, and a write pulls one of them to 0. The output latch set and reset on any falling amplifier output, so a write reached Q. The set and reset gates of the output latch now also take sae_n, and sae rises only on reads.

**The sense amplifier disturbed the bitlines when sae fell at the next access.** With sae held from done to the next access, the isolation gates reconnected the latch node at 0 V to its bitline just before the word line opened, a dip of 48 to 99 mV (sense bench, tt). sae now follows done directly, so it falls while precharge is still restoring the bitlines, and done is two gates from sae.

**The bitline-gated current-latched amplifier had 40 mV of offset sigma.** With the bitlines near vvdd its input pair sits in triode and adds no gain, so the latch mismatch reaches the input unattenuated. The amplifier is now a cross-coupled latch with PMOS isolation and a two-inverter buffer on each output, at about 7 mV of offset sigma over 30 samples at every corner (sense bench, seeds 1 to 30, run by hand).

**The winning amplifier node sagged to half the supply before recovering.** The NMOS pair pulls both latch nodes down until the PMOS pair switches. Each output now goes through a low-skewed inverter and a second inverter, so out and outb stay above 97.8% of the supply (sense bench, every corner, 30 samples).

**The header leaked 734 nA at ff_hot.** The first cut used 0.13 um gates. The large stage is now 540 um at 0.3 um and the small one 40 um at 0.2 um, which gives 259 nA (header bench, ff_hot). No lv width meets both the 3% drop and the 200 nA share of the retention budget, so the header keeps the drop and the other parts of the 3 uA budget absorb the difference.

**The large header stage turned on 12 to 18 ns after wake.** Its NAND3 driver in sleep_control had 1.2 um series NMOS, and an access 4.7 ns after wake dropped vvdd by 6 to 18% (header bench). The series NMOS are now 3.6 um, which brings the large stage on in 4 to 6 ns with no more inrush, because vvdd is already above 95% by then.

**Wordline rise was 151 ps at tt.** The NOR driver's series PMOS of 3 um each could not charge about 20 fF and its own drain in time. They are 8.0 um (the static input) and 5.5 um (the input next to the output), for 98 ps (decoder bench, tt).

**rwl led wl15 by 38 ps with no dummy load on the replica predecode.** The dummies now copy the unselected pull-up stacks, so the replica predecode sees the same coupling as a real one, and the skew is 2 to 4 ps at every corner (decoder bench).

**Q rose during wake, before any read.** The Q isolation and the word line clamps followed the grant, so they released as soon as SLEEP fell, while VVDD was still near 0 V. The collapsed data_n of every output latch then read as 0 at the isolation NOR, and Q went high 0.6 ns after SLEEP fell (wake bench, tt). The isolation and the clamps now follow READY, which rises only after VVDD and the replica bitline are restored.

**The first clock edge after READY was ignored.** The wake bench raised CLK three kit gates (about 0.25 ns) after READY, while the clock gating latch, with 0.3/0.2 um input devices, needed longer to pass READY, so the latch closed with en low and the read never happened (wake bench, tt). The latch's input devices are three times wider, the bench clocks the first read through the kit delay cell sg13g2_dlygate4sd3_1, and the datasheet asks for 0.5 ns from READY to the first edge. An edge inside that window is ignored as a whole, never half taken.

**The 256-cell compare overflowed one `let`.** ngspice refused the wake bench's sum of 272 terms ("too many args"), so the figure was missing. Long sums are now written in pieces of 16.

**A failed measure could read as no error.** With the sum accumulated into one vector, a piece whose measure had failed left the earlier total in place, and the bench printed 0 errors. A later edge that never came was skipped by the `if` that picks the latest edge, which gave too short an access time. Each piece now has its own name and the total adds them, and the latest edge is only defined by a last `let` that reads every edge, so either failure leaves the figure undefined and the run fails (tests/test_measures.py).

**Powerup stopped with 'timestep too small' at ss_cold.** With the reltol of 1e-3 that the large transients use, the step control stalled at 0.61 us of the supply ramp. The powerup bench keeps the project's reltol of 1e-4.

**The macro bench stopped with 'timestep too small' at ss_cold.** At 530 ns the step control collapsed on the node vdd (macro bench, ss_cold), and the same happened in the sleep_race bench at sf_cold and the sleep_short bench at tt with a 3 ns pulse. The kit's MIM capacitor model, used as bench decoupling on vdd, has 55 mOhm in series, a pole at a fraction of a picosecond that the reltol of 1e-3 could not follow. The same deck cut at 560 ns ran through with no decoupling capacitor and with a plain kit capacitor in its place. The macro benches now feed vdd through its 2 ohm source impedance alone, so the supply current they print is not smoothed by a capacitor either.

**Without the capacitor the step control still stalled on vdd, at sf_cold (166 ns) and at ss_cold (930 ns).** Five settings were started on the full macro bench at both corners, by hand outside signoff, and two of them finished. The trapezoidal method stalled too, at 147 ns (ss_cold) and 488 ns (sf_cold). Gear with reltol 1e-3 and looser absolute tolerances (vntol 1e-5, abstol 1e-11) ran both corners through with no bit error, in about 21 CPU minutes each on a loaded machine. The other three (more Newton iterations, reltol 1e-4 alone, and a plain kit capacitor on vdd) were stopped unfinished once that result was in. The large transients now use those options.

**The powerup bench stalled at ss_cold when the READY latch flipped at 0.72 V on the ramp.** Every setting that kept a 2 ns largest step stalled there, at 611 to 671 ns, both reltol values, more Newton iterations and a shunt on every node among them. The operating point at 0 V also failed once the decoupling capacitor was gone. The bench now starts from the state at 0 V with `uic` and limits the step to 0.5 ns, and a run to 700 ns went through (by hand, outside signoff).

**12 of the 150 read runs stalled in CI.** The read bench set only the cell under test by `.ic`, so the other 15 cells of the column started at whatever the operating point gave, and with mismatch some sat near their metastable point. At reltol 1e-3 nine runs stalled in the first nanosecond as those cells fell to one side, and at 1e-4 two ss_cold samples failed their operating point. Three more stalled at an access edge at 1e-3 (fs_hot sample 10, ss_cold samples 10 and 24). Every cell of the column now starts from `.ic`, and the read bench keeps the project's reltol of 1e-4, which ran all twelve through by hand (about 40 CPU seconds each).

**The read bench took 21 to 43 CPU seconds a run.** It kept the project's reltol of 1e-4 because a few mismatch samples had stalled at 1e-3. With every latch and storage node of the bench set by `.ic` (the sleep control's latches and mutual exclusion, the output latch, the capture flip-flop's slave, every cell of the column) and the large transients' tolerances (reltol 1e-3, vntol 1e-5, abstol 1e-11), one ss_cold sample took 15 s and moved the split by 3% (703 against 684 mV). Reltol 1e-3 alone stalled on vdd at 22 ns, as it did in the macro bench. A run of 40 samples at ss_cold with seed 4242, the seed whose draw had failed its operating point before, finished every sample with 0 read errors and a worst split of 579 mV on the schematic column.

**With the extracted column 4 of the 150 read runs stalled in CI** (sf_cold samples 2, 11 and 20 and fs_hot sample 8, "timestep too small" on vdd at 2.7, 11.5 and 27.5 ns, each at an access edge). On those four decks abstol 1e-10 cured two, and a largest step of 0.1 ns cured all four (by hand). With the 0.1 ns step all 150 CI samples ran through at 12 to 25 CPU seconds each, with a worst split of 555 mV at sf_cold sample 6 and 0 read errors (`signoff sim signoff/murrep.toml read -j 6`). The same bench with seed 4242 stalled 1 of 40 samples at ss_cold (27.8 ns, at the sense of the second read), and the other 39 gave 0 read errors and a worst split of 595 mV (doc/runs/read_ss_cold_seed4242.txt). Adding abstol 1e-10 to the 0.1 ns step ran that sample through but stalled sf_cold sample 22 of CI's own seeds instead, and six other settings each ran the failing deck through, so the stall moves with any change rather than going away. The bench keeps abstol 1e-11 with the 0.1 ns step, and the residual stall rate of about 1 in 40 to 1 in 150 samples is an open item (`read_stalls` in signoff/pending).

**A nodeset made the retention voltage bench fall back to a transient operating point.** With the drawable cell, none of the 150 drv runs needed ngspice's transient fallback (no "Transient op" in any run log). A `.nodeset` of q low and qb at the corner supply was tried as a defined start, and 13 of the 150 runs then fell back, because the bisection lowers the array supply far below the nodeset's qb. The nodeset was removed.

## Bitcell

**Write margin was 172 mV at sf_cold (mean minus three sigma), under the 200 mV target.** The 0.20 um access device of the first cut was too weak against the pull-up. The access is now 0.31 um, as wide as the pull-down on one straight active, and the pull-up is 0.15 um long, for 248 mV (write bench, 30 samples). Read SNM stays at 108 mV or more.

**A longer access device leaked more instead of less.** At 0.31 um width, access lengths of 0.20, 0.30 and 0.40 um gave 3.1, 5.1 and 6.3 nA a cell at ff_hot, while the drive fell only from 67 to 65 uA between 0.13 and 0.25 um (ss_cold), which points to the halo implant. Every cell device stays at minimum length but the pull-up.

**The retention voltage at the cold corners was set by the simulator.** Near retention the cell currents are femtoamperes, so ngspice's default gmin decided the state and the result followed the previous solution. The drv bench sets gmin to 1e-18 and abstol to 1e-15, and its forcing resistors are 1e18 ohm when off.

**The read butterfly showed a false lobe at ff_hot.** Beyond the stable points the two curves separate again by the read disturb voltage, 169 mV there against a real lobe of 157 mV. Each lobe is now searched on its own half of the rotated axis (snm bench).

**The 0.15 um pull-up could not be drawn on a straight active.** Cont is 0.16 um and Activ must enclose it by 0.07 um, so a contacted straight active is at least 0.30 um wide, and one straight poly line gives both devices of an inverter one length. The pull-up is now 0.30 um wide at the cell's single length of 0.13 um. Against the 0.31 um access device it still loses the write fight: 212 mV of write margin at sf_cold and 123 mV of read SNM at fs_hot, mean minus three sigma of 30 samples (`signoff sim signoff/murrep.toml snm write drv -j 7`). A 0.30 um pull-up at 0.30 um length gave 263 mV and 104 mV, and at 0.40 um 279 mV and 94 mV, so the longer gate, which would also need a stepped poly line, buys write margin that the cell does not need at the cost of read margin.

**No neighbour's size in the bitcell moves its rows past their limits.** To plant a circuit fault on the short DC benches, single devices were redrawn at other sizes of the column in a scratch copy and the rows rerun at every corner: an access device at the precharge's 0.50 um (read SNM 82 mV), both pull-ups at 0.50 um (write margin 149 mV), a pull-down at 0.15 um (read SNM 105 mV) and both access devices at 0.15 um (write margin 170 mV) all still met their limits. The read margin comes from the access source riding up on q rather than from the width ratio, so the cell tolerates large size slips. The planted fault is therefore a wiring slip (a pull-up gate on its own drain), which the read SNM row catches at every corner.

**A collapsed hold lobe still measured a few microvolts.** A test for a lobe above zero could pass a dead cell, so the drv bench asks for more than 1 mV, which adds about 2 mV to the retention voltage.

## Sleep and wake

**The grant waited for CLK to fall.** The edge held the mutual exclusion for as long as CLK and the gated enable were high, so a clock stopped high never let sleep in (review T3). The edge now claims it only while `armed` is high. `armed` falls when `act` is set and comes back only while CLK is low, so a held-high clock cannot start a second access. The grant also waits for done to fall, so Q shows a read's data before it is forced low. With CLK held high after a write, the grant came 2.21 ns after the edge (wake bench, tt).

**VVDD fell 6.16 ns after the write's edge with CLK held high, against a first stated 5 ns.** The grant waits for done, and the header turns off before the VVDD clamp turns on, which takes about 4 ns after the grant at tt (wake bench, tt). The stated time of the project's row sleep_clock_high is 10 ns, which still lies inside the 16 ns for which the bench holds CLK high.

**The wake from a long sleep stalled at 2.056 ns** ("timestep too small" on vdd, wake bench, tt) when bl and blb both started at exactly 38 mV. The sense amplifiers powered up from an exactly symmetric state. The benches now take bl and blb from the long run, which leaves them 10 uV apart, and the wake runs through.

**Retention current rose from 0.94 to 1.08 uA at ff_hot** once the sleep bench started from the long-sleep state. The bitlines sit at 38 to 46 mV instead of 0.44 V, so the access devices of the cells holding 1 leak more (sleep bench, ff_hot).

**The long run could not start from `uic`,** which failed at the first time point on vdd, and its operating point at ss_cold with gmin at 1e-15 was still in gmin stepping after four minutes. The cold corners have no long-sleep record, and the benches start them from the values of the warm corners, the lowest that the bitlines settle to.

**sleep_short gave 8 errors at ss_cold.** The bench checked Q at 13.5 ns, but the grant, held until VVDD is below 0.35 V (about 9.6 ns), delays the read after READY to about 15 ns. The checks now run at 18.5 ns.

**The probes into the drawn column missed their nets.** With the column extracted, the macro benches stopped on `.ic` of `xdut.xcolumn15.xcell0.q`, a net that the flat extraction names `xcell0_q`. signoff renames such probes where the column is instantiated in the deck itself (the read bench), but not through the macro top that the deck includes. The generators now name the storage nodes of drawn columns as extracted (`storage_node` in scripts/benchgen.py), so a `--schematic` run of those benches fails on missing nets rather than passing silently.

**The wake from a long sleep stalled at the cold corners** ("timestep too small" on vdd at 2.64 ns at ss_cold and 2.40 ns at sf_cold, wake bench). With VVDD clamped the isolation devices of the sense amplifiers are off, so the latch nodes start at exactly 0 V on both sides, and with nominal devices each latch powered up on its metastable point. The asleep start state now puts latchb 1 mV above latch in every column, in place of the mismatch that nominal devices lack. A 5 ns cut of the ss_cold and sf_cold decks then ran through, but only because the shorter run had a 0.1 ns step limit: the whole ss_cold deck still stalled at 2.75 ns. The same deck with a 0.1 ns step limit ran through in 244 s and with reltol 1e-4 in 333 s, so the wake bench now holds its step to 0.1 ns (run by hand on the ss_cold deck, 0 errors, 6.64 ns wake).

**The step control still stalled on vdd after the drawn column came in:** sleep_short at fs_hot at 29.5 ns, during the read followed by SLEEP, and the macro bench at ss_cold at 1049 ns after 1427 CPU seconds. The extracted column has two dummy gates that only capacitors reach, and the gated domain floats in sleep. On the fs_hot sleep_short deck, more Newton iterations (itl4 of 50) still stalled. Reltol 1e-4 ran through in 119 s, a cshunt of 0.01 fF or a trtol of 1 in 85 s, and a 1e12 ohm shunt on every node (rshunt) in 59 s, all with 0 errors. The large transients and the read bench now carry the shunt, which adds at most 1 pA a node at full supply, a few nA over the whole macro.

**With the shunt the macro bench at ss_cold still stalled on vdd,** at 889 ns (690 CPU seconds). Four settings were started on the same deck by hand: a 0.25 ns step limit stalled at 369 ns and vntol 1e-4 at 489 ns, trtol 1 was stopped unfinished after 13 CPU minutes, and abstol 1e-10 ran through in 629 s with 0 bit errors. The large transients now use abstol 1e-10, 100 pA against the microamperes that their figures measure. With both settings the macro bench ran through at every corner in 712 to 837 CPU seconds, faster than before the column was drawn.

**The sleep_short bench stalled at the crossing ff, 85 C, 1.08 V,** on vdd at 28.65 ns, as VVDD collapsed after the grant that follows the read (`make crossings`). The same deck with a largest step of 0.1 ns or 0.2 ns ran through in 47 and 50 s with 0 errors, so the bench holds its step to 0.1 ns, as the wake bench does.

**Two sweep points still stall the step control at tt** (`make sweeps`, doc/sweeps/): sleep_race with SLEEP 1 ns after the write's edge (5.66 ns) and wake with SLEEP at the edge (14.89 ns), both on vdd. Copies of both decks with a 0.05 ns largest step ran through by hand, sleep_race with the write winning and 0 errors, wake with SLEEP winning. The benches keep their steps, because their rows are met at every corner, and the two points stay in the records as failures. The ready_race bench of the ready sweep stalled at 2.06 ns with VVDD halfway up until its largest step was 0.05 ns.

**The wake bench counts an absent write as 32 errors.** Its figures compare word 15 with the written data, which the rows need, because at the row's offset of 0.3 ns the edge must win. Where a sweep puts SLEEP ahead of the edge, the write is correctly ignored and the 16 Q bits and 16 cells of word 15 count as errors, every other cell being correct. `winner` says which side won at each point.

## Layout

**The first drawing of the column had 27 DRC markers in seven rules.** The Metal1 landings of the output drains were under 0.09 um2 (M1.d). Several vias sat on straps that ended only 0.01 um past them in both directions (V1.c1, M2.c1). The n-well tie had five contacts at 0.32 um pitch (Cnt.b, Cnt.c). The two Metal1 landings of each bitline isolation device, 0.51 um apart, were each 0.43 um tall, and so were the bitline and latch track ends on Metal2 (M1.b, M2.b). The landings are now wider and shorter, the contact pitch is 0.34 um, and the Via1 landings have their endcaps along the track (`signoff run signoff/column.toml --only drc,lvs`).

**The q/qb diffusion could not be 0.38 um long.** The two Via1 landings of each cross-coupling link need 0.22 um between them, so the diffusion between access and pull-down is drawn 0.515 um long. The q side of both devices in cells/bitcell.sp has the drawn junction (0.0798 um2 and 0.825 um of perimeter).

**The sense enable and a vss strap coupled to one latch node only.** The first cut routed sae on Metal2 at the left column edge beside the latch track, and a vss strap for the latch dummy gates at the right edge beside latchb. The extraction gave 2.03 fF from sae to latch and none to latchb, and 1.83 fF from vss to latchb against 0.73 fF to latch. sae and pre_n now land at both edges and the dummy gates float. sae then couples 2.03 fF to each side, and latch and latchb carry 5.98 and 5.85 fF of wiring (`signoff extract signoff/column.toml column`).

**N+ active near row 0 was 18.6 um from the nearest substrate tie.** With ties only above row 15 and below the sense amplifier, LU.b held with 1.4 um to spare. Substrate ties below row 0 at both column edges bring the worst distance down (scripts/kit_rules.py, tie_distance row of signoff/column.toml).

**Two reads at ss_cold failed in the first column bench.** The word line stayed high 0.35 ns past sense enable, so the bitline being read fell to 0.07 V. After 0.95 ns of precharge it was back only to 1.02 V of 1.08 V, because the latch node left at 0 V by the read shares its charge with the bitline again once sae falls. The next read, of row 15, then saw an 88 mV split of the wrong sign (bit_errors = 2, `signoff sim signoff/column.toml column`). The column bench's word line now falls with sense enable and every read passes. Note that the macro's word line did not: it fell only after the always-on access state was reset, 0.4 to 1 ns after sae, until the self-timing loop's rework (section Self-timing loop, second stage). At ss_cold the bitline read last is still about 0.1 V below the idle one when the next word line rises 1 ns after precharge starts, so the precharge budget of 1 ns is met only loosely there.

## Wire loads

The drawn column brings its own bitlines and word line segments, so their estimates left the tops and the read bench. The lines that are not drawn keep an estimate derived from the extraction (`signoff extract signoff/column.toml column`): a bitline wire of 9.7 fF (bl 9.84 fF, blb 9.68 fF extracted, 0.45 fF/um) and a word line wire of 1.4 fF for each column it crosses (1.29 to 1.45 fF extracted per cell, 0.37 fF/um). Magic writes nominal capacitors, so each estimate is written as `cparasitic c={C/cap_cpara}`, which cancels the kit's cap-corner factor and keeps estimate and extraction alike at every corner.

| Net | File | Estimate | Before |
|---|---|---|---|
| bl, blb of the stub columns 0 to 14 | cells/murrep_critical.sp | 9.7 fF | 10 fF |
| bl, blb of every column | cells/murrep.sp | none, extracted | 10 fF |
| bl, blb of column 15 | cells/murrep_critical.sp, benches/read.sp | none, extracted | 10 fF |
| wl0 to wl15 | cells/murrep_critical.sp | 21.0 fF, the 15 stub columns | 10 fF |
| wl0 to wl15 | cells/murrep.sp | none, extracted | 10 fF |
| wl15 | benches/read.sp | 21.0 fF | 10 fF |
| rwl | every top, benches/read.sp | 22.4 fF, 16 columns | 10 fF |
| rbl | every top, benches/read.sp | 9.7 fF, as a bitline | 10 fF |
| wl0 to wl15, rwl | benches/decoder.sp (design bench, no row) | 10 fF | unchanged |
| bl, blb | benches/sense.sp (design bench, no row) | 15 fF | unchanged |

The access-gate loads of the cells that are not simulated (the lumped devices on the word lines of murrep_critical and of the read bench) are devices, not wire estimates, and stay as they were. The split terms before and after are in doc/runs/split_terms.txt.

## Self-timing loop, second stage

The first landing's loop ended the word line only after the always-on access state was reset, so
the word line stayed on 0.4 to 1 ns after sae, precharge returned while the row was open and the
split came from gate delay. These notes cover its rework. Each figure is from
`signoff sim signoff/murrep.toml read --corner C --samples 0` on the tree of that step, with the
loop's edges taken from a copy of the run's deck.

**Precharge pulled against the open row on every read.** The read bench's new clearance figure
(precharge off to word line on, word line off to precharge on, at a tenth of the supply) was
-486 ps at tt and -735 ps at ss_cold on the first landing's netlists. The control now has a
latch, set by done and cleared only when act falls, that ends wl_en, and precharge waits for the
replica word line to be sensed low.

**Precharge then came back only with act.** The first sense of the replica word line was a 0.15 um
PMOS with a 0.5 um gate against a 0.6 um NMOS. It tripped low but took 0.4 ns to rise, and the
series PMOS of the precharge gate were 0.9 um, so precharge returned 0.7 ns after the word line
fell, together with act. The sense is now 0.45 um against 2.0 um (trip 0.38 to 0.47 of the
supply, near the access devices' threshold) and the series pull-up 1.8 um, which brings act's
fall from 775 to 520 ps after the replica word line's at tt.

**The split at sae stayed far above the 150 to 300 mV aimed for at tt.** Attempts, all at tt on
nominal devices:

| Step | Replica cells on rwl | Detector to sae | Split at detector (mV) | Split at sae (mV) |
|---|---|---|---|---|
| first landing | 4 | 0.6/0.4 um inverter, two gates | 346 | 820 |
| 1 | 4 | skewed inverter (2.0 um PMOS), OAI latch and NOR with 12 um series PMOS | 309 | 734 |
| 2 | 4 | NAND of done and the read flag, NAND with one 16 um PMOS | 351 | 628 |
| 3 | 16 | as step 2 | 164 | 427 |
| 4 | 16 | 4.0 um detector PMOS, 6 um NAND, 24 um sae PMOS | 145 | 385 |
| 5 | 16 | 6.0 um, 9 um and 36 um | 151 | 387 |

With all sixteen cells on the replica word line, the replica bitline reaches the detector's trip
about 45 ps after the word line's half swing, and the three stages after it take about 40 to 50 ps
each at tt whatever their width, because each is loaded mostly by the next. The real bitline
slews about 2.3 mV/ps by then, so about 125 ps of gates leave 300 to 400 mV. The best figure is
step 4, kept (in the final CI run of 4305bce, 293 mV nominal at sf_cold and 331 mV at ss_cold). A lower split needs fewer stages
between the replica and sae (a detector that is itself the sae driver would load the replica
bitline with tens of um of gate) or a reference for the detector, and the macro's margin does not
call for either: the worst sample of that CI run was 252 mV (sf_cold) and the worst of 40 samples at
ss_cold with each of two held-out seeds 276 and 282 mV, against the 60 mV limit.

**The word line fell slower than it rose.** Its driver had 0.8 um pull-downs against an 8.0 and
5.5 um PMOS stack, and the NAND3 above it a 1.2 um PMOS. The pull-downs are now 2.0 um and the
NAND3 PMOS 4.8 um, so wl15 falls 150 ps after wl_en at tt and rises 207 ps after it. The larger
NAND3 gates load wl_en, which made the rise 30 ps slower, and cost about 0.1 pJ an access.

**The read path spends more energy an access than before.** The read bench's supply energy for
one read (one real column, the other fifteen as their gate loads) rose from 1.04 to 1.53 pJ at tt.
About 0.1 pJ is the decoder above and 0.1 pJ the stronger detector, NAND and sae stage, measured by
putting the old sizes back in a copy of the deck; the rest is spread over the gated periphery. The
bench holds one real bitline pair, so the swing saved on sixteen bitlines shows only in the macro's
supply current.

**The write pulse was four to five times longer than the flip needed.** The first timer after done
was an inverter with 0.5 um gates and a 0.6 um write branch of the latch, so done to finish took
382 ps at sf_cold and 471 ps at ss_cold, and the word line stayed on 586 to 651 ps past the slowest
flip of 30 samples at sf_cold (write_pulse bench). The timer's first stage is now at minimum length
and the write branch 1.5 um, with we_l next to finish_n so that reads, which also see write_late
rise, do not switch it. The slowest sample at sf_cold keeps 449 ps, and a cell shifted 6 sigma
toward a slow write (each device's threshold moved by its weight, nominal devices otherwise)
flips 62 ps later than nominal, well inside it. A write replica would add cells to the replica word
line for no gain at 1.08 to 1.32 V, where the flip follows done within 37 to 65 ps at every corner.

**The write_pulse bench first took 13.5 to 18.5 CPU s a run.** Its operating point needed gmin
stepping for about 4 s, and the sleep control held a quarter of its devices while taking no part
in a write. act now comes from a kit flip-flop set by the clock and cleared by finished, and the
operating point skips its first iteration (`noopiter`), for 7 to 8 s a run.

**The wake stayed above its 4 ns goal.** The first landing's chain took 6.64 ns at ss_cold, and
6.53 ns with the new loop. The clamp release and the small stage are now two gates after the
grant, the small stage is 64 um, and the large stage is switched through a tapered driver. Three
attempts were recorded (wake bench, ss_cold, and ff at 1.32 V and -40 C for the inrush): the large
stage from a VVDD sensor at about 0.58 of VDD (9.85 mA of inrush, because it dumped the bitlines'
remaining charge), from the restored replica bitline with a 24 um pull-down (10.57 mA), and with
a 16 um pull-down (7.07 mA, kept). The best wake is 5.15 ns at ss_cold. What limits it is the
restore of 33 bitlines from about 40 mV through their 0.5 um precharge devices: VVDD itself is up
within about 0.3 ns of the small stage, but READY comes 2.0 ns after it against a budget of
1.2 ns, and the first read takes its 2.2 ns.

**The rail sensors tripped lower than their comments said.** The "0.75 of VDD" sensors of the
first landing trip at 0.50 to 0.62 of VDD in a DC sweep over the five corners, and each slow,
skewed sensor added 0.3 to 0.4 ns at ss_cold. The VVDD sensor is gone, and the replica-bitline
sensor has a high trip with a 0.9 um PMOS against a 0.15 um NMOS.

**Long-channel NMOS leak more, not less, in this kit.** At ff_hot a 0.15/0.5 um NMOS leaks 5.5 nA
against 0.53 nA for 0.3/0.13 um in the kit's models. Devices that
are off in sleep now sit in stacks of two, which cut NMOS leakage about 4.7 times.

**The sleep control leaked 177 nA at ff_hot against its budget.** It was 106 nA before the
wake rework. The small stage's 4.8 um pull-down and the tapered driver's 2.4 um PMOS, both off in
sleep, were most of the rise, and the replica bitline's sensor drew 16 nA from a long NMOS that saw
the floating bitline at about 40 mV. The budget became 120 nA after a review found 20 nA out of
reach with lv devices alone. The sensor is now footed by grant_n, every NMOS that is off in sleep
sits in a stack, and PMOS that switch at wake are 0.15 um long and 1.17 times as wide, which keeps
their drive at ss_cold and cuts their leakage by 40%. The sleep control draws 110.8 nA
(`signoff sim signoff/murrep.toml sleep --corner ff_hot` on the sleep control's commit 813cc36,
171.7 nA on the tree before it), with no change in the wake at ss_cold (5.270 and 5.269 ns), and
108.6 nA in the CI of 4a7f2ee, once READY no longer waited for the large stage's gate.

**The self-test's flip-flops leak far more than the kit's Liberty suggests.** The kit has no fast
Liberty above -40 C; its fast 1.32 V, -40 C file gives 1.06 nW a flip-flop, 67 nA for the 84 of the
self-test. The kit's own transistor netlist of the same flip-flop, simulated at ff_hot in the sleep
bench, leaks 21 to 26 nA each, about 2.0 uA for 84, which takes the always-on supply to about
3.2 uA with the macro. The specification's row covers the array and the gated periphery, which
stay at 1.17 uA, but a chip that keeps the self-test on the always-on supply will exceed 3 uA at
ff_hot. Gating the self-test's supply in sleep, or fewer flip-flops, is left to the self-test's
next stage.

**uic could not hold the kit devices' initial state.** With uic the wake bench's VVDD rose to 1.0 V
within 53 ps. The bench keeps its operating point and uses KLU, which took the operating point from
247 s to 58 s at ss_cold.

**sae half-fired to 0.30 to 0.36 V while VVDD ramped.** The NANDs in front of the 24 um sae PMOS
lag the rail, so sae follows it. An NMOS on sae, driven by an inverter of READY on the always-on
supply, now holds it low until READY.

**The read bench stalled on vdd.** With the 2 ohm source alone, vdd carried only junctions and
gates, and 1 of 40 samples at ss_cold with seed 4242 stalled at a sense edge on the first landing.
A supply that a real macro sees has the domain's decoupling beside it, so the bench got 20 pF as a
plain kit capacitor (the MIM model's 55 mOhm series resistance stalled the macro benches before).
That did not cure it: the first CI run of the reworked loop stalled 2 of 150 samples at tt, both
at 26.60 ns, and the macro bench at fs_hot at 26.7 ns. Every node written out at each accepted
point of the tt sample showed act, the always-on access state, crossing the gated control's inputs
in two steps of about 70 ps, after which Newton failed at every smaller step and ngspice named vdd,
the node with the largest currents, rather than a stiff vdd. Removing the decoupling or one 1.2 um
device moved the stall away, so it is a matter of the steps, not of the supply, and a 0.05 ns
largest step ran both samples through. The read bench now takes act from a kit flip-flop, leaving
out the sleep control, which has no part in the split and held a fifth of its devices, and uses
KLU. With that, all 155 runs of its rows (`signoff sim signoff/murrep.toml read -j 8`) ran through
at its 0.1 ns largest step, for 24 CPU s a run with eight runs at once. The macro bench limits its
step to 0.2 ns, which ran the fs_hot deck through 40 ns, and uses KLU, which took a fifth off a
126 ns cut of the tt deck (103 against 132 CPU s).



**The first CI run of the reworked loop spent 264 CPU minutes.** It failed too, on the stalls above, and its read runs took 24 to 58 s and its macro runs 1161 to 1535 s of elapsed time, while other simulations shared the machine. The read bench without the sleep control and with KLU, KLU in every generated bench (a fifth off a 126 ns cut of the macro bench) and the model's planted fault on its own tests instead of five model runs brought the final CI run, with the machine to itself, to 198.0 CPU minutes. That is within the 200, but the 40 minutes meant for the write-assist variant are not left over.

## Interlock and the loop's edges

A review ran back-to-back accesses on the loop above and found wrong reads below 3.8 ns at
ss_cold, a lost write at 3.0 ns and an edge started 1.1 ns late, all with READY high. The clock
gating now re-arms only while CLK is low and the loop is idle, done is reset while precharge is on,
the amplifier's latch nodes are restored to vvdd between accesses, and the word line is reset from
finish. The figures below name their runs; `--samples 0` unless a sample count is given.

**The interlock lengthens the shortest cycle at ss_cold.** With the idle condition, every edge is
taken down to 4.5 ns at ss_cold, 3.4 ns at sf_cold, 3.6 ns at fs_hot, 3.0 ns at tt and below 2.2 ns
at ff_hot, and below that edges are ignored as a whole, never started late or partly (`make
cycle_periods`, doc/sweeps/cycle_periods_*.txt). The same loop with the idle condition taken out
(the planted fault interlock_without_idle, on a copy) took every edge at 3.3 ns at ss_cold, sf_cold
and ff_hot, because done's reset and the latch restore already cure the misreads that the review
saw there; at 3.0 ns and ss_cold its second edge read a wrong bit. The wait for sae, the write
timer and the replica bitline's sensor is what a safe edge costs. The stated cycle is 5 ns, and
the whole-or-none row runs at 3 ns, where the loop without the condition still fails.

**The word line still falls 255 ps after sae at tt, against 150 ps aimed for.** Before this work it
was 266 ps (CI of 4305bce). Attempts, each on the read bench at tt:

| Attempt | Word line after sae (ps) | Header drop in the first access, ff_hot (%) |
|---|---|---|
| pull-up on the high predecode, 1.5 um, fighting the NAND3 stack | 251 | 2.82 (copy of the wake deck) |
| the same at 3 um, reset and finish inverters widened (commit 312fbfe) | 233 | 3.13 |
| the same at 5 um (copy of the read deck) | 231 | not run |
| pull-up of 2 or 3 um on finish_n itself (copies of the read deck) | 275, 285 | not run |
| foot on each NAND cut by the reset, 1.5 um pull-up without a fight (kept) | 255 | 2.88 |
| the same at 4 um with a 3.6/4.8 um reset inverter | 240 | 3.24 |

finish rises 130 ps after done (53 ps in the latch node's three-high stack, 77 ps in its inverter
into 17 um of gate), and the driver's 2 um pull-down takes 75 ps into the word line. Every faster
reset adds its current just as sae fires and the amplifiers resolve, where the header's drop
peaks, so a stronger one breaks the header's 3% first. The low bitline is still at 136 mV (tt) when
the word line has fallen to half supply, against half supply aimed for.

**The latch restore slowed precharge's release at ff_hot.** The restore adds 0.6 um of PMOS gate to
pre_n in every column, and the clearance between precharge off and the word line on fell from 57.7
to 33.9 ps at ff_hot. The precharge driver's pull-up went from 3.6 to 5.4 um, which gave 57.2 ps.

**The latch restore is slower in the drawn column than on the sense bench.** Two 0.3 um PMOS in
series take the losing latch node to 98% of vvdd 435 ps after sae falls on the sense bench at
ss_cold, but 834 ps in the extracted column, because the node also charges the amplifier's common
node through its NMOS. About 1.5 um would reach 0.5 ns. The old data left on the bitlines is 50 mV
0.5 ns after sae falls and 1 mV after 1 ns (64 and 30 mV without the restore), and the interlock
holds the next word line off for longer than that, so the restore stays at the drawn 0.3 um.

**The done reset costs energy.** It is ratioed against the detector's 4 um PMOS while precharge
restores the replica bitline. With it, the word line reset, the latch restore and the wider
precharge driver, the read bench's energy for one read rose from 1.36 to 1.59 pJ at tt. A series
PMOS that cut the detector during precharge instead saved 3% of that but lengthened t_d, raising
the split at tt from 400 to 427 mV (copies of the read deck), so the ratioed reset stays.

**READY waited 0.7 ns for the large header stage.** At ss_cold the wake took 5.27 ns, with the
large stage's gate falling 0.42 ns after the restore latch set and READY 0.48 ns after that
(a copy of the wake deck cut at 7.5 ns). READY now follows the restore latch alone. The large
stage is fully on about 0.5 ns after the latch, before the first edge that the 0.5 ns rule allows
can draw an access's current, so the header's drop in that access stayed at 2.93% at ff_hot. Wake
went to 4.78 ns at ss_cold and 2.46 ns at ff_hot, and the inrush at ff, 1.32 V, -40 C to 6.99 mA
(`signoff sim signoff/murrep.toml wake --corner ss_cold,ff_hot` and `--corner ff_hot --at
temp=-40` on commit aff47e7). The 4 ns goal is still not met: SLEEP to the small stage takes 0.31
ns, the rail and the 33 bitlines reach the replica bitline's sensor 1.08 ns later, the restore latch
and READY take 0.37 ns, the user's rule 0.5 ns, and the read itself 2.22 ns.

**The power-up bench stalled at ss_cold with the harmful latch states.** The real cells and
amplifiers started exactly balanced on nominal devices and resolved one after another at 0.85 us,
and ngspice stopped with a time step too small. They now start 1 mV off balance, as in the asleep
benches. The latches themselves are skewed to power up asleep: grant set, ready_q, act_q and armed
clear (powerup at ss_cold and ff_hot on commit 813cc36, 0 errors; on the sleep control alone with
SLEEP high, 30 runs over five corners, three ramps and both CLK levels, and 20 samples at ss_cold
and ff_hot, all ended asleep).

**The sampled precharge clearance ran at tt alone.** Giving the row `samples = 30` without a
corner list made signoff sample it at the typical corner only, so the first CI run of this work
(5ff8341) judged it on 30 samples at tt and no longer at ff_hot, where it is tightest, and its
planted fault reran 30 read runs. The nominal row is back at every corner and a second row holds
the figure in the 30 samples of every corner, which share the split rows' runs (CI of 4a7f2ee:
69 ps nominal and 63 ps over the samples, both at ff_hot).

**CI grew instead of shrinking.** The CI of 4a7f2ee took 151.2 CPU minutes on this machine,
which runs the read and macro benches at the review machine's speed (132.8 minutes for the tree
before this work). The cycle bench and its fault, the restored model fault, the wake bench's
second read and running clock and the read bench's nominal runs added about 25 minutes, and no
saving in the macro or read bench was found that kept their figures: a trapezoidal integration of
the two-cycle pilot took 25.4 instead of 28.1 s but moved its supply current from 99.5 to
101.3 uA (copies of the pilot deck at tt), so it was not adopted.

**One run of the period sweep stalled.** At ss_cold and 2.6 ns, ngspice stopped with a time step too
small on vdd at 19.4 ns (doc/sweeps/cycle_periods_ss_cold.txt). It is counted void, not passed; the
periods either side ignore edges as a whole.

## Model

Each note below was found by comparing the model bench's split with the read bench at tt (`signoff sim signoff/murrep.toml model --corner tt`, the read bench's waveforms written out from a copy of its deck).

**The first model fell 20% short, because the replica and sense timing came from the wrong loads.** The timing run first drove `act` with a kit buffer and left out the sleep control. The sleep control senses the replica bitline for READY and takes done, so the real rbl and done carry its gates. Without them the replica crossed its threshold 80 ps after wl15 instead of 92 ps, and sae came 309 ps after wl15 instead of 322 ps. The timing run now holds the sleep control and header as the read bench does, the replica bitline's capacitance run carries the sleep control's input, and sae and pre_n carry the drawn column's own wiring (6.0 fF and 1.8 fF, read from the extraction). The error fell to 10.5%.

**The bitline capacitance depended on how fast it was measured.** A 20 uA sink gave 24.4 fF between 1.1 and 0.9 V, a 60 uA sink 20.9 fF. Before sae the amplifier's isolation devices are open and its tail is off, and with both latch gates high the NMOS pair conducts from blb through the common node to bl. A slow discharge lets more charge pass, so the line looks bigger, and blb droops by a few mV. The capacitance is now measured with a sink equal to the nominal read current at each supply, and the blb droop is taken from the same run. With the old value the model's bitline fell at 2.5 mV/ps where a transient of the column with its own cell fell at 2.7 mV/ps.

**A straight word line ramp made the replica too fast.** A ramp through the 20% and 80% points reaches the supply 65 ps after half swing at tt, but the real word line is still at 1.09 V 80 ps after half swing. The replica then discharged early and the model lost 9 ps of sense time. The edges are now taken at twelve levels from 5% to 98% of the supply, and the model's replica crossing agrees with the timing run within 1 ps.

**The noise of every supply came out the same.** The .noise loop selected the spectrum plot by name (noise1), which after the first supply always pointed at the first run's plot. The deck now takes the plot before the current one after each analysis.

**The integrated input noise first read 7.9 mV at tt.** ngspice's inoise_total integrates the input-referred density to the top of the sweep (10 GHz), where the gain from bl to the latch nodes has rolled off and the input-referred density grows. The density is now integrated over the noise bandwidth of that gain, pi/2 times its -3 dB frequency: 4.7 mV at tt. It stays an estimate, because the latch decides in transient, where ngspice's devices are silent.

**The replica's capacitance run failed at ff_hot.** At 1.32 V and 400 uA the sink run was 0.19 ns long and left too few points above a tenth of the supply. The run is now twice as long, and the line below a tenth of the supply, which the junction clamps below ground, is left out.

**The timing run missed edges at ss_cold.** Its length followed the supply only, so at 1.32 V the sae edge was cut off at 1.56 ns. The length now follows the nominal cell current, with at least 3 ns, and a run that still misses an edge is repeated once three times as long (bounded, and a second miss fails the bench).

**The failure curve first took its figures from the wrong read.** The prediction at each supply took the read with the smaller split, and its sigma and failure with it. At tt 0.7 V that was the read of a 1 (split 410 mV, sigma 39 mV), while the read of a 0 had the larger split but more spread (sigma 57 mV) and was far more likely to fail, so the curve fell from 0.7 to 0.8 V the wrong way (CI run of 9dffaec, 2e-22 at 0.7 V against 2e-18 at 0.8 V). The split figures still come from the read with the smaller split, as the read bench reports it, and the failure figures now from the read more likely to fail (2e-10 at 0.7 V in the CI run of a9cf6b9).

**The model's error was timing, not the sae edge.** The first landing's model read 8 to 11% below the transistors, which these notes put down to the sae edge lifting the high bitline in the last 60 ps. That was wrong. At tt the model sensed 21.5 ps early: its timing run timed a first access from `.ic` without the column, 11 ps fast, and its replica integration was 6 ps early, while at the model's own instant the transistors' split was within 0.45%. The model now takes its edges from the read bench's own read after a write (word line 10% point to sae at tt: 226.4 ps in the old timing run, 233.1 ps in the new one, 233.0 ps in the read bench), and the level of the high bitline from the same run, because that line rises about 10 mV with the word line and 17 mV with the sae edge, which no separate block run reproduced. Its sense time is within 0.6 to 2.4 ps of the transistors' and its split within 0.2 to 1.6% at every corner (`signoff sim signoff/murrep.toml model --corner C` on the model's branch, 12aa873). The reference read itself was run once more at reltol 1e-4 at tt, from the model bench's copy of the read bench: its split moved from 385.16 to 385.82 mV (0.17%), and sae after the word line's half swing from 168.65 to 169.56 ps, for 47 s of analysis against about 28 s.

**The replica capacitance run failed at ff_hot with sixteen cells on rwl.** The sink current is 1.47 mA, and the line fell in about 25 ps, inside the sink's 10 ps edge; at tt the run measured only below 0.5 V and held 24.97 fF above it, against 19.6 to 21 fF. The sink edge is now 1 ps, the fit starts 2 ps after it, on 1000 points.

**One timing run through every supply with the supply falling failed at ss_cold.** VVDD stayed above VDD, because the header only pulls up and only leakage brings it down. The model now reads the other supplies in two runs in which the supply only rises; the low one holds its largest step to 0.25 ns, as 1 ns stalled at fs_hot.

**The planted fault of a narrowed access device is no longer caught.** bitcell_narrow_access lowers the schematic cell's read current by about 12%, which moved the old model, already about 9% low, past 15%. With the model within 2% it moves the split by 13 to 15% (14.5% at tt and ss_cold, 13.0% at sf_cold, on a patched copy of the model's branch), so it stays in tests/faults/ as a listed miss (signoff fails a configuration whose fault is not caught, so the miss is kept out of its fault list). A fault aimed at the model itself is added beside it (model_one_term, the delay from the detector to sae left out).

## Self-test

**The results of the previous run were still shown after a request.** `bist_done` stayed high from the previous run until the engine left idle, one cycle after the request was taken, so a sequencer waiting for done would read the old verdict (self-test bench, request while asleep: "pass after 0 cycles"). Every result now clears at the edge that takes the request.

**A READY settle cycle added nothing.** The first engine waited for two READY samples in a row in case READY was stale at a takeover from sleep. The takeover drives SLEEP low two falling edges before the engine samples READY, and a sleep grant always spans a clock edge, so a copy without the settle cycle passed every run. It was removed, and the run takes 804 cycles from READY.

**Two backgrounds are not enough.** With the checkerboard and 0x3333 alone, six idempotent and state couplings between bits 0 and 8 and between bits 2 and 6 of one word were missed, because only 0x00FF and 0x0F0F write those pairs to different values. The engine runs the checkerboard, 0x3333, 0x0F0F, 0x00FF and 0x0000, one background for each bit of the bit index plus the solid one.

**Icarus 13.0 evaluates `$isunknown` of a concatenation wrongly.** `$isunknown({WE, A})` returned 1 for known values, so the behavioural macro flagged every access. The unknown checks use a reduction XOR compared with `1'bx` instead. Icarus also does not fully support a constant select such as `addr[0]` inside `always_comb`, so that select has an assign of its own.

**The bench first missed a dropped drain cycle.** Its sequencer stream read one word over and over, so a lost read left equal data on Q. The stream now reads changing words and the behavioural macro's access count is checked. The decoder no-access run also checks its first failing bit, and a read-data-stuck-at-0 run checks that the failure count saturates.

**The bench's reset never fired at time zero.** `rst_n` was declared low, which gives no falling event, so the asynchronous resets had not acted before the first edge. The bench now starts with `rst_n` high and drops it at 1 ns.

## Self-test flow

**Every slack printed as 0.000.** `sta::worst_slack_cmd` returns seconds, so 3.5e-9 was formatted as 0.000 in the first timing sessions on the routed block. The value is converted with `sta::time_sta_ui`, and a session with no timed path stops instead of printing.

**READY and the reset were partly untimed.** `check_setup` reported `rst_n` and `mem_ready` without an input delay, and the first synchroniser stage's D unconstrained, because `set_max_delay -from` an unclocked port did not bound the path into a data pin. They now have a zero input delay on clk, replaced by `set_max_delay -ignore_clock_latency 5.0` and `set_false_path -hold`, and the timing script stops if `check_setup` finds anything.

**The clock root drove 16 buffers against a fanout limit of 8.** At `CTS_BUF_DISTANCE = 100` on a block of about 140 um, no buffer was placed between the root and the leaves. With 50 the tree is three deep and has no fanout violation.

**Synthesis hung in the first ABC call.** With TMPDIR set to an absolute folder of 36 characters or more under build/ while TERM was unset or `dumb`, yosys-abc wrote its output and yosys waited for an end marker that never came. A relative TMPDIR of up to 28 characters, or `TERM=xterm`, worked. `flow/run.sh` uses the short relative `build/flow/tmp`, because CI often has no TERM.

## Low-supply check

**The first low-supply reads were void or failed for the wrong reason.** The read bench was stretched 150 times with its largest step stretched too (15 ns). At 0.55 V ss_cold 186 of 200 runs stalled in the step control, and at 0.5 V 68 of the 94 finished runs had a wrong Q with a large split of the right sign, because at 0.5 V an access outlasts the stretched cycle (doc/low_supply/first_attempt.txt). The recorded check stretches the times 300 times and the largest step only 30 times, and takes the amplifier's own decision at the end of each sae pulse, so a wrong sense is told apart from a wrong Q. 3 of 100 runs at 0.5 V and 37 of 100 at 0.55 V still stalled, and are left out of the counts.

**The transistors fail below 0.6 V by mechanisms that the model does not carry.** At 0.5 V ss_cold the 4 samples sensed wrongly all had a negative split, so the cell held the wrong value at sae. At 0.55 V the 5 samples sensed wrongly had 56 to 181 mV of split of the right sign, with the falling line near the PMOS isolation devices' threshold. The model's failure is a split below the offset, and it predicted 3.7% and 1.2% of samples against 4.1% and 7.9% on transistors (doc/low_supply/summary.txt). The specified supply starts at 1.08 V, where the model predicts no failure worth counting.
