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

## Bitcell

**Write margin was 172 mV at sf_cold (mean minus three sigma), under the 200 mV target.** The 0.20 um access device of the first cut was too weak against the pull-up. The access is now 0.31 um, as wide as the pull-down on one straight active, and the pull-up is 0.15 um long, for 248 mV (write bench, 30 samples). Read SNM stays at 108 mV or more.

**A longer access device leaked more instead of less.** At 0.31 um width, access lengths of 0.20, 0.30 and 0.40 um gave 3.1, 5.1 and 6.3 nA a cell at ff_hot, while the drive fell only from 67 to 65 uA between 0.13 and 0.25 um (ss_cold), which points to the halo implant. Every cell device stays at minimum length but the pull-up.

**The retention voltage at the cold corners was set by the simulator.** Near retention the cell currents are femtoamperes, so ngspice's default gmin decided the state and the result followed the previous solution. The drv bench sets gmin to 1e-18 and abstol to 1e-15, and its forcing resistors are 1e18 ohm when off.

**The read butterfly showed a false lobe at ff_hot.** Beyond the stable points the two curves separate again by the read disturb voltage, 169 mV there against a real lobe of 157 mV. Each lobe is now searched on its own half of the rotated axis (snm bench).

**A collapsed hold lobe still measured a few microvolts.** A test for a lobe above zero could pass a dead cell, so the drv bench asks for more than 1 mV, which adds about 2 mV to the retention voltage.
