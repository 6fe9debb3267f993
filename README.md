# murrep

murrep is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2 for the always-on domain of a
power-management chip. The sequencer keeps its trim codes, fault logs and rail settings in it, and
the chip sleeps most of its life, so the figure that matters most is the time from leaving sleep
to the first correct read. The sense enable is timed by a replica bitline rather than a delay
chain, so the bitline split at sense time tracks process, supply, temperature and local mismatch.
In sleep a PMOS header switches off the periphery while the array stays on the supply.

Every device is sg13_lv MOS, for 1.08 to 1.32 V and -40 to 85 C. The blocks are SPICE
subcircuits in `cells/`, one block a file, and are simulated on transistors in ngspice. One
column of 16 bitcells with its precharge and sense amplifier is drawn by `layout/column.py`, and
every bench that holds the column simulates its extraction.

```
                 VDD (always on)                                  VVDD (gated)
   SLEEP ---> [sleep_control] -- clamp, iso, rst, small_n, big_n, vclamp --> [header] --> VVDD
   CLK, CE -> clock gating latch, mutual exclusion with SLEEP, access state act, READY
                   |  act                                   ^ finished, idle
   WE, A[3:0] --> [control] -- wl_en, wl_reset_n, pre_n, wr_en, sae, sae_n, hold   <-- done, rwl
                   |  al[3:0], wl_en, wl_reset_n
                 [row_decoder] -- wl[15:0] --------------+-- rwl (replica row)
                   16 x [column]: 16 bitcells,            |
                   precharge, sense_amp                 [replica]: 16 cells held at 0,
   D[15:0] -> 16 x [write_driver] -> bl, blb             all on rwl, rbl -> detector -> done
   sense_amp -> 16 x [output_latch] -> isolation on VDD -> Q[15:0]
```

## How it works

A rising CLK edge with CE high starts an access. The gating latch on VDD samples CE and READY
while CLK is low, and a mutual-exclusion element decides between that edge and SLEEP, so an edge
either gives a whole access or none. The access state `act` lives on VDD and is set once per edge.
The control on VVDD closes the input latches, releases precharge and raises `wl_en`. The
addressed word line and the replica word line rise through matched paths (a NAND gated by
`wl_en` and the same NOR driver). All sixteen replica cells, each the bitline half of a bitcell
with its storage node tied low, discharge the replica bitline, and a skewed inverter raises
`done` when it falls through about 0.53 to 0.68 of the supply.

`done` sets a latch in the gated control (`finish`), which ends `wl_en` and, through a foot and a
pull-up on each high predecode NAND of the decoder, the word line itself, and is cleared only when
`act` falls. The latch, not `done`, holds the word line off, so the replica bitline's recovery after
precharge cannot open it a second time. On a read, `done` raises `sae` through two gates (a NAND
with the read flag, gated by READY and `act`, and one strong NAND), the sense amplifiers latch, and
the output latches take their result while `sae` is high. Precharge returns only once the replica
word line, which ends with the farthest row, is sensed low, and only then is the access reported
finished to `act`. While precharge is on, `done` is pulled low by a reset ratioed against the
detector, so it falls within a gate. `act` clears, which drops `sae` after the output latches have
captured, and each amplifier's latch nodes are then pulled back to the rail until the next access
releases precharge, so no old data is left on a restored bitline. A write has its own, longer
pulse: the latch is set by a write timer after `done`, the write drivers hold their bitlines until
the word lines are low, and precharge follows them. Q does not change on a write.

The clock gating on VDD re-arms for the next edge only while CLK is low and the loop is idle: the
replica bitline's sensor sees it restored, and the control's `idle` (done, the write timer and sae
all low), brought across from the gated rail, is high. An edge that comes before that finds the
gating disarmed and is ignored as a whole. It is never started late on whatever inputs are there by
then, and never cut short.

SLEEP high is granted once no access is active and the last access is finished, whatever CLK
does: an edge claims the mutual exclusion only while it is armed, and it is disarmed as soon as its
access starts and armed again only while CLK is low. READY falls, Q is isolated low, every word
line is clamped, the header turns off and only then does an NMOS clamp pull VVDD to VSS. SLEEP low
releases the clamp and turns on the small header stage in one step, two gates after the grant
falls. The precharge devices restore every bitline and the replica bitline, and once the replica
bitline is sensed high and the control is idle, a restore latch is set. It switches the large
stage on through a tapered driver, whose turn-on then carries only the rest of the restore, and
raises READY. The large stage is fully on about 0.5 ns later, before the first edge that the port
rules allow can draw an access's current. The clamps and the Q isolation are released with READY,
and an always-on inverter of READY holds sae low while the gated rail ramps. Every latch of the
sleep control is skewed to power up in the asleep state: grant set, the restore latch, the access
state and the gating clear.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | always-on supply and ground, the only supply pins |
| CLK | input | a rising edge starts an access when CE and READY were high while CLK was low and the previous access was over |
| CE | input | access enable, sampled at the rising edge of CLK |
| WE | input | write when high, read when low, sampled with CE |
| A[3:0] | input | word address, sampled with CE |
| D[15:0] | input | write data, sampled with CE |
| Q[15:0] | output | read data, changed only by a read, driven low from the sleep grant until READY |
| SLEEP | input | high requests sleep, and the array keeps its data |
| READY | output | high once the wake sequence is done, low from the sleep grant on |

Timing rules for the user. The figures were swept on murrep_critical on nominal devices at
every corner, and with 10 mismatch samples at ss_cold and sf_cold, by the make targets named
(doc/sweeps/), and each is stated with the margin given:

| Rule | Stated | Swept limit | Margin |
|---|---|---|---|
| Minimum cycle, CLK rise to CLK rise | 5 ns | every edge taken down to 4.5 ns at ss_cold (10 samples at 4.5 ns too), 3.6 ns at fs_hot, 3.4 ns at sf_cold, 3.0 ns at tt, below 2.2 ns at ff_hot (`make cycle_periods`, `make cycle_sweep`) | 0.5 ns at ss_cold |
| CLK high | at least 1 ns | 0.5 ns at ss_cold, 0.3 ns at ff_hot, at the 5 ns cycle (`make clock_width_sweep`) | 0.5 ns |
| CLK low | at least 1 ns | 0.3 ns at ss_cold and ff_hot, at the 5 ns cycle | 0.7 ns |
| Setup of CE, WE, A and D before the rising edge | at least 1 ns | 0.5 ns at ss_cold, all four together (`make window_sweep`) | 0.5 ns |
| Hold of CE, WE, A and D after the rising edge | at least 1.5 ns | 1.1 ns at ss_cold, 0.5 ns at ff_hot, all four together | 0.4 ns |

- An edge inside the minimum cycle is outside the contract. It is either ignored as a whole or
  taken as a whole on its own inputs, never started late or on later inputs (no partial access at
  any swept period, and the project's row cycle_whole at 3 ns). An ignored edge is not
  reported, so the user must keep to the cycle.
- The first CLK edge after wake must come at least 0.5 ns after READY rises. An earlier edge is
  either ignored or taken, always as a whole (at tt, edges from 0.17 ns after READY were taken on
  an earlier loop, doc/sweeps/ready_race_tt.txt; ss_cold and ff_hot in
  doc/sweeps/ready_race_ss_cold_ff_hot.txt).
- Read data is valid from the access time after the edge until the sleep grant, which comes
  after done falls. Q is forced low at the grant, so SLEEP must stay low until the read data has
  been captured.
- Sleep is granted once the access is done, even while CLK stays high. A new access needs CLK to
  fall and rise again.
- An edge that comes after SLEEP has been granted, or while READY is low, is ignored.

## Results

The figures below come from one CI run, `.ci/run` in a fresh clone of commit 4a7f2ee with an
empty HOME on 8 cores (`make check`: the pytest tests, then `signoff run signoff/column.toml`,
S5 at ss_cold and sf_coldOFF PASS, and `signoff run signoff/murrep.toml`, S5 at ss_cold and sf_coldOFF OPEN on its one listed fault,
23.6 minutes of wall time). Mismatch rows take 30 fixed-seed samples at their corners. The
source column says what was simulated: "extracted column" means that the drawn column's extraction
(capacitance only) stands in for column 15 of murrep_critical, or for every column of murrep, with
the other blocks on their schematics. signoff's own table labels these rows "on the schematic",
but the netlists that it simulated hold the extraction. "model" means the Python model, with its
parameters from block runs at the same corner.

| Figure | Specification | Result | Where | Source | Bench |
|---|---|---|---|---|---|
| Bit errors, checkerboard and inverse (31 real bits, 93 checks) | 0 | 0 at every corner | tt, ss_cold, ff_hot, sf_cold, fs_hot | extracted column | macro |
| Supply current, alternating 50 MHz reads and writes | at most 200 uA | 101.3 uA on murrep_critical, whose columns 0 to 14 hold a cell in row 15 alone, so the whole macro draws more | tt | extracted column, reduced netlist | macro |
| Read access, CLK to the last Q bit | at most 8 ns | 2.53 ns | ss_cold | extracted column | access |
| Bitline split at sense enable, worst sample | at least 60 mV | 257 mV | sf_cold, sample 19 | extracted column | read |
| Read errors in the same samples | 0 | 0 | every corner, 150 samples | extracted column | read |
| Read SNM at 1.08 V, mean minus three sigma | at least 60 mV | 122.7 mV | fs_hot | schematic, drawn junctions | snm |
| Write margin at 1.08 V, mean minus three sigma | at least 100 mV | 212.4 mV | sf_cold | schematic, drawn junctions | write |
| Data retention voltage, mean plus three sigma (stretch) | at most 700 mV | 220 mV | sf_cold | schematic, drawn junctions | drv |
| Wake to first correct read | at most 50 ns | 4.78 ns | ss_cold | extracted columns | wake |
| Bits lost through sleep and wake (256 cells and three reads) | 0 | 0 at every corner | every corner | extracted columns | wake |
| Retention current, array and gated periphery | at most 3 uA | 1.106 uA | ff_hot | extracted columns | sleep |
| Model split against the transistors | at most 15% | 0.82% (0.05 to 0.82) | sf_cold | model, extracted column | model |
| Self-test bench failures (62 runs, 56 faults detected, 2 listed expected misses) | 0 | 0 | no corner | RTL in Icarus | bist |
| Unknown outputs after reset | 0 | 0 | no corner | RTL in Icarus | bist_reset |
| Routing violations of the self-test | 0 | 0 | | stock OpenROAD flow | bist_flow |
| Setup and hold slack at the slow corner, 5% derate | at least 0 | 3.463 and 0.277 ns | slow | routed block, OpenSTA | bist_flow |
| Setup and hold slack at the fast corner, 5% derate | at least 0 | 3.787 and 0.117 ns | fast | routed block, OpenSTA | bist_flow |
| Column area (stretch) | | 169.06 um2 | | drawn | column |
| Column reads, rows 0 and 15, both values (own row) | 0 | 0 | tt, ss_cold, ff_hot | extracted column alone | column |
| Largest N+ to substrate-tie distance, LU.b (own row) | at most 20 um | 9.75 um | | drawn | kit_rules |
| Wide-metal spacing violations (own row) | 0 | 0 | | drawn | kit_rules |
| Power-up from the harmful latch states, then a write and a read of word 15 (own row) | 0 | 0 | ss_cold, ff_hot | extracted column | powerup |
| SLEEP 0.05 ns after a write's CLK, whole or no write (own row) | 0 | 0 at every corner | every corner | extracted column | sleep_race |
| SLEEP pulse ending just after the grant (own row) | 0 | 0 at every corner | every corner | extracted column | sleep_short |
| Write with CLK held high, then SLEEP: grant, VVDD low within 10 ns, data kept (own row) | 0 | 0 at every corner | every corner | extracted columns | wake |
| Read with SLEEP 0.3 ns after its edge, Q valid at the grant (own row) | 0 | 0 at every corner | every corner | extracted column | sleep_short |
| Back-to-back accesses at the stated 5 ns cycle, bits wrong (own row) | 0 | 0 | ss_cold, sf_cold, ff_hot | extracted column | cycle |
| Back-to-back accesses at 3 ns, partial accesses (own row) | 0 | 0 (edges ignored whole: 5 at ss_cold and sf_cold) | ss_cold, sf_cold, ff_hot | extracted column | cycle |
| Precharge against open word lines, shortest clearance, nominal devices (own row) | at least 0 ps | 69 ps | ff_hot | extracted column | read |
| The same in every mismatch sample (own row) | at least 0 ps | 63 ps | ff_hot | extracted column | read |
| Output latch settled before sae falls, every sample (own row) | at least 0 ps | 869 ps | sf_cold, sample 30 | extracted column | read |
| Word line pulses an access, every sample (own rows) | exactly 1 | 1 | ss_cold, sf_cold, 60 samples | extracted column | read |
| Word line falls after the far cell flips, every sample (own row) | at least 100 ps | 464 ps | sf_cold, sample 1 | extracted column | write_pulse |
| Write drivers let go after the word line is low, every sample (own row) | at least 50 ps | 429 ps | sf_cold, sample 26 | extracted column | write_pulse |
| Model's sae time against the transistors' (own row) | within 10 ps | -3.4 ps (-3.4 to 0.5) | sf_cold | model, extracted column | model |

Further figures that the same run printed (nominal devices unless a sample range is named):

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Split at sense enable, nominal (mV) | 393 | 345 | 412 | 308 | 398 |
| Split at sense enable, worst of 30 samples (mV) | 342 | 290 | 356 | 257 | 341 |
| Split at the detector's output (done at half supply), nominal (mV) | 143 | 128 | 153 | 116 | 141 |
| Split at the detector's output, worst of 30 samples (mV) | 115 | 94 | 120 | 86 | 110 |
| Word line 15 at half supply after sae, nominal (ps, goal 150 at tt) | 255 | 391 | 189 | 327 | 317 |
| Low bitline when word line 15 is at half supply, nominal (mV, goal half supply) | 136 | 144 | 194 | 199 | 96 |
| sae width, shortest of 30 samples (ps) | 1217 | 1910 | 882 | 1520 | 1563 |
| Output latch settled to sae falling, least of 30 samples (ps) | 672 | 1072 | 487 | 869 | 854 |
| Precharge clearance against open word lines, nominal (ps) | 109 | 205 | 69 | 155 | 140 |
| Precharge clearance, least of 30 samples (ps) | 103 | 191 | 63 | 144 | 132 |
| Read bench supply energy, one read (pJ) | 1.59 | 1.23 | 2.04 | 1.26 | 1.28 |
| murrep_critical's supply current at 50 MHz (uA) | 101.3 | 81.6 | 131.6 | 87.2 | 89.5 |
| Edges ignored whole at a 3 ns cycle, of 12 with CE high | | 5 | 0 | 5 | |
| SLEEP falling to the small header on (ns, budget 0.4) | 0.21 | 0.31 | 0.16 | 0.26 | 0.27 |
| Small header on to READY (ns, budget 1.2) | 1.05 | 1.59 | 0.79 | 1.22 | 1.39 |
| READY to the first edge in the bench (ns, budget 0.5) | 0.54 | 0.59 | 0.51 | 0.56 | 0.56 |
| First read, CLK to Q (ns, budget 2.2) | 1.41 | 2.28 | 1.00 | 1.79 | 1.85 |
| SLEEP falling to Q of the first read (ns, goal 4) | 3.21 | 4.78 | 2.46 | 3.83 | 4.07 |
| Peak supply current during wake (mA, budget 10) | 4.42 | 2.64 | 5.99 | 2.96 | 3.22 |
| Drop across the header in the first read (%, budget 3) | 2.45 | 1.80 | 2.93 | 1.93 | 2.51 |
| Drop across the header in the write after wake (%, budget 3) | 1.83 | 0.68 | 2.47 | 1.50 | 1.72 |
| Lowest VVDD in the first access (V) | 1.16 | 1.06 | 1.27 | 1.06 | 1.05 |
| Highest sae before READY (V) | 0.15 | 0.11 | 0.19 | 0.15 | 0.12 |
| CLK held high: write edge to VVDD below a tenth of VDD (ns) | 5.44 | 8.16 | 4.19 | 6.77 | 6.82 |

The split at the detector's output is the split when done crosses half supply, so it holds the
detector's own delay. At ff, 1.32 V and -40 C, the crossing where the small header stage passes the
most current, the wake bench gave 6.99 mA of peak supply current and 2.26 ns of wake (`signoff sim
signoff/murrep.toml wake --corner ff_hot --at temp=-40` on commit aff47e7, whose circuits are those
of the CI run). The retention current at ff_hot splits as array 614 nA, header 278 nA, sleep
control 109 nA, output latches 96 nA and gated PMOS bodies 9 nA. The self-test's 84 flip-flops on
the always-on supply add 67 nA from the kit's fast Liberty (at -40 C, the only fast one) or
1.99 uA from the kit's transistor netlist of the flip-flop at ff_hot, which would make 3.09 uA in
all (see Open items).

The interlock and the loop's edges, against the loop rework:

| Figure | Loop rework (CI of 4305bce) | Now |
|---|---|---|
| Shortest cycle with every access right, ss_cold, nominal (ns) | 3.8 (review's back-to-back bench) | 4.5 (`make cycle_periods`) |
| Edges faster than that | wrong reads, a lost write, a start 1.1 ns late | ignored whole |
| Word line at half supply after sae, tt (ps) | 266 | 255 |
| Split at sense enable, nominal, tt (mV) | 377 | 393 |
| Precharge clearance, nominal, ff_hot (ps) | 60 | 69 |
| Read bench supply energy, one read, tt (pJ) | 1.36 | 1.59 |
| murrep_critical's supply current, tt, 50 MHz (uA) | 90.9 | 101.3 |
| Read access, ss_cold (ns) | 2.45 | 2.53 |
| Wake to first read, ss_cold (ns) | 5.13 | 4.78 |
| Header drop in the first read, ff_hot (%) | 2.69 | 2.93 |
| Sleep control in sleep, ff_hot (nA) | 177 | 109 |
| Retention current, ff_hot (uA) | 1.17 | 1.106 |
| Word line after the far cell's flip, worst sample, sf_cold (ps) | 461 | 464 |
| Write drivers after the word line, worst sample, sf_cold (ps) | 436 | 429 |

The energy of an access went up again: the done reset is ratioed against the detector while
precharge restores the replica bitline, and the word line reset, the latch restore and the wider
precharge driver add their gates. murrep_critical's 101.3 uA at 50 MHz (2.4 pJ an access) leaves
out the read current of columns 0 to 14 in words 0 to 14, so the whole macro draws more. The
101.3 uA is within the 200 uA row and above the 50 uA design target. The read access grew by
80 ps with the sense enable's and precharge's larger loads.

The model bench printed, at each corner (split in mV, model against the transistors' read of the
same corner on nominal devices):

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|
| Split at sae, model (mV) | 393.0 | 346.1 | 410.6 | 310.4 | 397.3 | model |
| Split at sae, transistors (mV) | 393.2 | 345.3 | 411.5 | 307.9 | 397.9 | read bench in the model bench |
| Model against transistors (%) | 0.05 | 0.23 | 0.23 | 0.82 | 0.14 | model |
| Model's sae time against the transistors' (ps) | -0.39 | -1.56 | -0.45 | -3.39 | 0.52 | model |
| Model's replica crossing against its timing run's (ps) | -0.53 | -1.56 | -0.60 | -3.42 | 0.47 | model |

The model still takes its timing from the read bench's own access, so these figures show that the
low bitline's slope is reproduced in place, not that the split is predicted from block runs. Its
read failure figures and the low-supply check in doc/low_supply/ and the datasheet are from the
first landing and were not rerun. The wake and sleep benches start asleep from the long-sleep
state, which a 10 ms run of the whole macro settled to (doc/sweeps/sleep_state.txt, made on the
loop rework's tree and not rerun). The crossings of the specification's ranges in doc/crossings/
are from the first landing and were not rerun.

## Using it

The macro needs ngspice (45 or later), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`,
Python 3 with pytest and numpy, make, KLayout's Python module (`klayout.db`, found in
`$PYTHON_EXE`), Magic and Netgen. The self-test needs Icarus Verilog, Verilator for its lint,
and the OpenROAD flow scripts with yosys and openroad (`$FLOW_HOME`, /opt/orfs/flow by default).
All of it is judged by `signoff`, the project's sign-off tool, which runs the benches at every
corner, checks the drawn column and holds each figure to the specification. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list of open items in `signoff/pending`.

The main job, the macro bench at the typical corner:

    make macro

The tests and the whole sign-off, as CI runs them, both configurations (`signoff/murrep.toml` and
`signoff/column.toml`):

    make check

`make test` runs the project's own tests alone, in a few seconds. `make model` runs the model
bench at tt, `make bist` the self-test benches and the RTL lint, and `make flow` the self-test's
OpenROAD flow into `build/flow`. `make layout` draws the column
into `build/gds/column.gds`, and `make render` draws `doc/column.png` and `doc/bitcell.png` from it.
`make sweeps` runs the recorded sweeps of `doc/sweeps/`, and `make crossings` the block benches at
the crossings of the specification's ranges, recorded in `doc/crossings/`. `make low_supply`
records the transistor reads at low supply against the model in `doc/low_supply/`, and
`make plots RUN=build/signoff/murrep` draws the datasheet's curves into `doc/plots/` from the
last `make signoff`, the plot decks and the low-supply summary (it needs matplotlib). None of
these runs in CI.
`make netlists` types out the generated netlists and benches again: `cells/row_decoder.sp` by
`scripts/gen_row_decoder.py`, `cells/murrep.sp` and `cells/murrep_critical.sp` by
`scripts/gen_tops.py`, the macro benches by `scripts/gen_benches.py`, the sleep and wake case
benches and the cycle bench by `scripts/gen_cases.py`, and `benches/write_pulse.sp` by
`scripts/gen_write_pulse.py`. `scripts/gen_datasheet_decks.py` types the datasheet's decks
(a stretched read bench and plot copies of snm and wake) into `build/datasheet/`. The other blocks in `cells/` and the benches `read`, `column`,
`snm`, `write`, `drv`, `sense` and `decoder` have no generator and are edited directly.

## Layout

One column is drawn by `layout/column.py` with plain KLayout rectangles: the cells `bitcell`,
`precharge` and `sense_amp`, placed in the top cell `column`. The bitcell is point-symmetric, with
its actives running along the bitline and poly and Metal1 across it. Bitlines and supply lines
run on Metal2 and word lines on Metal3, and q and qb reach the far inverter's gate through short
Metal2 links, so every layer keeps one direction. Neighbouring cells share the bitline, vss and
vdd contacts by mirroring. Dummy poly closes the array above row 15 and below row 0 and is tied
to vss. The sense amplifier's NMOS latch pair is drawn as ABBA on one active, with a dummy gate
at each end and every gate in one orientation. Its latch restore, two PMOS in series on each side
gated by sae and pre_n, extends each isolation active below the latch contact, and pre_n reaches it
on a Metal2 track beside the bitlines.

| Figure | Value | Source |
|---|---|---|
| bitcell, at its pitch | 3.92 x 1.155 um = 4.53 um2 | drawn |
| column, 16 cells, precharge and sense amplifier with its latch restore | 169.06 um2 (3.92 um wide at the column pitch) | drawn, signoff's `column.area_um2` |
| the kit's own array tile for reference, 16 x 2 cells | 5.92 x 18.92 um, 3.50 um2 a cell | bounding box read from the kit's SRAM macro GDS |
| bitline wire, extracted | bl 9.84 fF, blb 9.68 fF (0.45 fF/um) | extracted |
| word line wire, extracted | 1.29 to 1.45 fF a cell (0.37 fF/um) | extracted |

Our cell is about 30% larger than the kit's, because it keeps straight actives, a 0.30 um
contacted pull-up and no local interconnect. `signoff/column.toml` holds the column's DRC (the
kit's KLayout deck), its LVS (Magic and Netgen), the project's row `column_read` (a 0 and a 1 read
from rows 0 and 15 of the extracted column, with word line, precharge and sense enable from kit
buffers) and the project's own measurement of two kit rules, `scripts/kit_rules.py`: the largest
distance from N+ active outside NWell to a substrate tie (LU.b, at most 20 um) and the count of
wide-metal spacing violations.

![The drawn column](doc/column.png)

## Model

`model/` predicts the bitline split at sense enable and the read failures against supply. Its
parameters come from block simulations that the `model` bench (`python3 -m model.bench`) makes
at the same corner, through the corner's header and the netlist that signoff hands it, so the
column is its extraction. The bench then runs the read bench itself on nominal devices and prints
the model's split, the transistors' split and their difference (`split_error_pct`, the row
model_split), and the model's sae time after the word line against the transistors'
(`sae_time_error_ps`, the row model_sae_time). The model takes the level of the high bitline from
the timing run, because that line rises about 10 mV with the word line and 17 mV with the sae edge
at tt, which no separate block run reproduced. It writes its fitted parameters to `model_parameters.json` in its run folder and
predicts from that file alone.

| Block run | What the model takes from it |
|---|---|
| one bitcell, each side, DC | read current against bitline and word line voltage |
| the replica, DC | discharge current of its sixteen cells, detector threshold (done at half supply) |
| 24 bitcells read on each side and 12 replicas, each with its own mismatch draw | relative sigma of the cell current, of the replica current, and sigma of the threshold |
| the column and a write driver under a constant current equal to the read current | bitline capacitance against voltage |
| the replica with its wire, the sleep control's sense input and the control's gates on done, under a 1 ps sink edge | replica bitline capacitance |
| the read bench's own circuit: at the corner's supply a write then a read of word 15, as the bench's fourth access, then reads at the other supplies in two runs with the supply rising | word line and replica word line edges, t_d, the detector's delay, the bitlines' starting level, and the high bitline's level at the crossing, at done and at sae |
| 16 amplifiers with their own mismatch, bisected six times in one run | offset sigma, at the corner's supply |
| one amplifier at its decision point, .noise and .ac | input-referred noise over the gain's noise bandwidth, an estimate |

The equations are in `model/split.py` and `model/failures.py`. Each bitline falls as
C(V) dV/dt = -I(V, V_wl(t)), the read bitline through one cell and the replica bitline through
its sixteen, each from its own word line edge. The detector fires when the replica bitline crosses
V_trip, and sae reaches half supply t_d later. The split at sae is V_blb - V_bl then, with V_blb
from the timing run. Its first term, at the threshold crossing, reduces to (VVDD - V_trip) C_rbl / (16 C_bl) for
constant currents, and the second to I_cell t_d / C_bl. Mismatch enters as the sigmas of the
cell current, of the replica current and of V_trip, propagated by the split's derivatives, and a
read fails when the split is below the amplifier's offset plus its noise:
P_bit = Phi(-mu / sqrt(sigma_split^2 + sigma_offset^2 + sigma_noise^2)), and
P_macro = 1 - (1 - P_bit)^256. The curve runs from 0.6 to 1.32 V at every corner. The offset
sigma is taken at the corner's supply and held over the curve. ngspice has no periodic noise
analysis and its devices are silent in transient, so the noise is an estimate from .noise with
the amplifier biased at its decision point (both bitlines at VDD, sae at half supply).

`make low_supply` reads the critical cell on transistors at 0.5 and 0.55 V at ss_cold, where
the model predicts failures often enough to count, 100 mismatch samples each through a copy of
the read bench with every time stretched 300 times and its largest step 30 times
(`scripts/gen_datasheet_decks.py`). The copy also takes the amplifier's own decision at the end
of each sae pulse, so that a wrong sense (the model's failure) is told apart from a wrong Q.
`scripts/low_supply.py` compares the share of samples sensed wrongly with the model at the same
supplies (doc/low_supply/summary.txt).

## Self-test

`rtl/` holds a March C- self-test, up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0),
over the 16 words, run with five data backgrounds in turn: the checkerboard (0x5555 on even
words, 0xAAAA on odd), 0x3333, 0x0F0F, 0x00FF and solid 0x0000. Every pair of bits in a word
differs in one of the first four, so coupling faults inside a word are reached. A run is 800
accesses, one a cycle, and takes 804 cycles from READY to done, 16.08 us at 50 MHz. The port
multiplexer hands the macro to the self-test at reset (a cold power-up), after READY first rises,
before the sequencer may load data, and on request, and gives it back only between accesses.
SLEEP from the sequencer is held low while the self-test owns the macro. Every macro input is
launched on the falling edge of clk, so it is stable from 0.5 ns before to 1.5 ns after the
macro's rising CLK edge, and read data is taken at the rising edge after its read's edge.

| Port | Direction | Function |
|---|---|---|
| clk | input | system clock, 50 MHz, the same net as the macro's CLK |
| rst_n | input | asynchronous reset, active low, released on clk inside; every reset starts a self-test |
| bist_request | input | a rising level, sampled at a rising edge of clk, starts a self-test; ignored while a run is under way |
| seq_ce, seq_we, seq_a[3:0], seq_d[15:0] | input | sequencer access, passed to the macro at the falling edge of clk if seq_grant was high at the edge that launched it |
| seq_sleep | input | the sequencer's sleep request, passed to SLEEP at the falling edge; held low while the self-test owns the macro |
| seq_grant | output | the sequencer may launch accesses while it is high; low from reset until the power-up self-test is done, and during each requested run |
| mem_ce, mem_we, mem_a[3:0], mem_d[15:0], mem_sleep | output | to the macro's CE, WE, A, D and SLEEP, launched on the falling edge of clk |
| mem_q[15:0] | input | the macro's Q, taken at the rising edge after the read's edge |
| mem_ready | input | the macro's READY, asynchronous, synchronised by two flip-flops |
| bist_busy | output | high while the self-test owns the macro or waits for READY |
| bist_done | output | high from the end of a run until the next claim |
| bist_pass | output | bist_done with no failing read |
| bist_fail | output | high from the first failing read of a run until the next claim |
| bist_fail_addr[3:0], bist_fail_bit[3:0] | output | word and lowest failing bit of the first failing read, 0 until one is seen |
| bist_fail_count[7:0] | output | failing reads in the run, saturating at 255 |

The sequencer reads Q and READY straight from the macro. A run overwrites every word and leaves
0x0000 in a fault-free array. seq_sleep reaches SLEEP half a cycle after it is launched, so it
must stay low through the cycle in which read data is taken.

`tb/` holds the self-checking bench (`sh tb/run_bist.sh`, the bench bist) around a behavioural
macro with the port timing above: it flags an input change inside the 0.5 ns / 1.5 ns window,
an edge less than 0.5 ns after READY, and gives Q 3 ns after the edge (X before). It injects one
fault at a time, each after a reset and a cold power-up, and counts as a failure every miss of a
class that March C- detects (A. J. van de Goor, Testing Semiconductor Memories: Theory and
Practice, the chapter on march tests), a wrong first address or bit for a stuck-at, a clean run
that does not pass, any timing violation and a run that does not end within 1000 cycles.

| Fault class | Runs | Result |
|---|---|---|
| none (READY 0.1 ns before and after an edge, a sequencer driving without grant) | 4 | pass |
| stuck-at 0 and 1 | 6 | detected, first word and bit exact |
| transition up and down | 4 | detected, first word and bit exact |
| coupling between two words: inversion, idempotent, state, aggressor below and above | 20 | detected |
| coupling between two bits of one word: inversion, idempotent, state | 20 | detected |
| address decoder: no access, two words for one address, two addresses for one word | 5 | detected |
| read data stuck at 0 | 1 | detected, count saturates at 255 |
| data retention, 5 us | 1 | expected miss, listed and not counted |
| deceptive read-destructive (good data returned, the cell flips after the read) | 1 | expected miss, listed and not counted |

The reset test (`sh tb/run_bist.sh reset`, bench bist_reset) fails on any unknown output after
reset, before and after READY. `flow/run.sh` (bench bist_flow) runs the self-test through the
kit's stock OpenROAD flow for ihp-sg13g2 with CORNERS = slow fast, a 50 MHz clock and a 5%
derate, and times the routed block at each corner in its own OpenSTA session.

## Benches

Each bench is a plain ngspice deck in `benches/`. signoff runs it at the corners that its rows
name: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 85 C), sf_cold (1.08 V, -40 C)
and fs_hot (1.08 V, 85 C), with 30 fixed-seed mismatch samples where a row asks for them.
Inputs come through kit buffers, the supply through 2 ohm, and Q drives a kit flip-flop on each
timed bit and a kit delay cell, whose input pair equals the flip-flop's D input, on the others.
Every bench that holds column 15 (or every column, in murrep) simulates the extracted column.

| Bench | Circuit | What it runs | Rows |
|---|---|---|---|
| macro | murrep_critical | checkerboard written to all 16 words, each word read and its inverse written at 50 MHz, the inverse read, Q checked to hold through writes; the 31 real bits compared | function_typical, function, supply_current |
| access | murrep_critical | one read of word 15 from idle, every output bit toggling, CLK to the last Q bit; also the skew of rwl against wl15 | read_access |
| read | column 15 with the replica, decoder, control, header and one write driver and output latch, act from a kit flip-flop, the other columns as summed gates, 20 pF of decoupling on the 2 ohm supply | every latch and cell set by `.ic`, then writes 1 and 0 into the critical cell through the self-timed pulse and reads each back; split at the detector and at sae, the word line's fall after sae and the low bitline then, sae's width, the output latch's margin to sae falling, the clearance of precharge and open word lines, word line pulses an access, the write drivers' hold, and supply energy an access | split, read_correct, precharge_clearance, sense_latch_margin, word_line_single_pulse, word_line_pulse |
| snm, write, drv | one bitcell, DC | read butterfly (Seevinck's rotated axes), bitline write trip, hold butterfly against a falling supply | read_snm, write_margin, drv |
| wake | murrep | asleep from the long-sleep state, wake and a read of word 15 on the first edge after READY (0.44 ns after it through an ideal delay and a kit OR gate), then a read of word 14, its inverse, so every Q bit shows a read; then a write of word 15 with SLEEP 0.3 ns after its CLK and CLK held high, sleep, a second wake with a free-running 50 MHz clock through the ramp (an edge 1 ns into it, which must be ignored) and a read on the next edge, all 256 cells compared; also each wake step against its budget, peak supply current, the header drop in the first read and in the write, and sae's highest level on the ramp | wake, wake_retention, sleep_clock_high |
| sleep | murrep | asleep from the long-sleep state, supply current averaged from 50 to 100 ns, split by block, and two kit flip-flops for the self-test's 84 | retention_current |
| powerup | murrep_critical | supply ramp of 1 us from the harmful latch states (the access state, the gating and armed set with CLK high, the restore latch set with the grant clear), then a write and a read of word 15 | powerup |
| sleep_race | murrep_critical | a write of word 15 with SLEEP 0.05 ns after its CLK, sleep, wake, read; the write must be whole or absent, and `winner` says which | sleep_race |
| sleep_short | murrep_critical | a SLEEP pulse ending just after the grant, then a read of word 15 and the 31 real cells compared; then a read with SLEEP 0.3 ns after its edge, Q checked at the grant | sleep_short, sleep_after_read |
| column | the extracted column alone | reads a 0 and a 1 from rows 0 and 15 (signoff/column.toml) | column_read |
| kit_rules | the drawn column's GDS | LU.b tie distance and wide-metal spacing (signoff/column.toml) | tie_distance, wide_spacing |
| model | the read path's blocks one by one, then the read bench on nominal devices | the block runs of the model (section Model), the fit, the prediction from 0.6 to 1.32 V and the transistor read beside it, every corner | model_split, model_sae_time |
| write_pulse | column 15 with the replica, decoder, control, header and one write driver, act from a kit flip-flop, the replica row's load as in the tops | writes 0 and then 1 into the far cell; time from the cell's flip to the word line's fall, and from the word line low to the write drivers letting go | write_pulse, write_release |
| cycle | murrep_critical | 13 back-to-back edges at `period` (read-read, read-write, write-read and write-write pairs of words 15 and 14 with opposite data, an edge with CE low, a last read), inputs changing 1.5 ns after each edge; every edge's access against an expected memory | cycle_min (5 ns), cycle_whole (3 ns) |
| bist, bist_reset | the self-test's RTL with a behavioural macro, in Icarus | 62 runs with one injected fault each; the reset test | bist_bench, bist_reset |
| bist_flow | the self-test through the stock OpenROAD flow | routing violations, setup and hold slack at slow and fast with a 5% derate | bist_route, bist_setup_slow, bist_hold_slow, bist_setup_fast, bist_hold_fast |
| sense, decoder, pilot | one block each, or a two-cycle macro pilot | block characterisation while designing, and the crossings | none |
| sleep_state, vvdd_force, ready_race | murrep, or murrep_critical | the 10 ms sleep that sets the long-sleep state, VVDD forced with the header off, the first edge moved around READY; `make sweeps` | none |

Seconds of one run against each bench's CPU budget, from the final CI run (`.ci/run` on a clean
clone of 4a7f2ee with an empty HOME, on this work's machine, with the 8 cores to itself). They are
ngspice's analysis time, or for the model and the other command benches the span of their run
folders; with eight runs at once on 8 cores, elapsed and CPU time agree within a few percent. The
budget of a run is the largest run of that CI plus 10%, in CPU seconds of this machine. For
mismatch rows the range over the samples is given.

| Bench | Budget a run (CPU s) | tt | ss_cold | ff_hot | sf_cold | fs_hot | Runs | Sum (s) |
|---|---|---|---|---|---|---|---|---|
| macro | 689 | 620 | 626 | 608 | 626 | 609 | 5 | 3088 |
| access | 20 | | 18 | | | | 1 | 18 |
| read | 17 | 9 to 13 | 9 to 14 | 9 to 15 | 9 to 12 | 8 to 12 | 155 | 1594 |
| snm | 0.3 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 150 | 12 |
| write | 0.6 | 0.2 to 0.5 | 0.2 to 0.5 | 0.2 to 0.5 | 0.2 to 0.5 | 0.2 to 0.5 | 150 | 47 |
| drv | 1.5 | about 1 | about 1 | about 1 | about 1 | about 1 | 150 | 132 |
| wake | 206 | 170 | 182 | 177 | 187 | 173 | 5 | 890 |
| sleep | 40 | | | 36 | | | 1 | 36 |
| powerup | 164 | | 149 | 113 | | | 2 | 262 |
| sleep_race | 36 | 24 | 25 | 29 | 33 | 29 | 5 | 139 |
| sleep_short | 61 | 46 | 47 | 50 | 55 | 48 | 5 | 247 |
| cycle, at 3 and 5 ns | 122 | | 69, 103 | 90, 101 | 77, 111 | | 6 | 552 |
| model | 90 | 79 | 82 | 65 | 72 | 71 | 5 | 369 |
| write_pulse | 9 | | 4 to 6 | | 4 to 8 | | 60 | 277 |
| bist, bist_reset | 2, 1 | 1, 0.5 | | | | | 2 | 1 |
| bist_flow | 124 | 113 | | | | | 1 | 113 |

The faults rerun their rows or tests: bitcell_crossed_pullup the 150 snm runs (54 s of wall
time), bitcell_narrow_access the model at five corners (345 s of wall time, about 350 CPU s),
interlock_without_idle the cycle bench at 3 ns at three corners (238 CPU s), precharge_from_wl_en
the read bench on nominal devices at five corners (62 CPU s), model_one_term the model's pytest
file (4 s), bist_down_read_polarity the self-test bench (2 s), and dropped_bitline_via the
column's LVS. The whole CI run took 23.6 minutes of wall time on 8 cores and 151.2 CPU minutes in
all (9004.3 s user and 66.6 s system time of every process, from `time`): both configurations,
every fault, the pytest tests and the model loading of every ngspice run. On 2 cores that is
about 76 minutes of CI's 120. The first CI run of this work, on 5ff8341, took 166.7 CPU minutes
and 25.6 minutes of wall time; it held the sampled precharge clearance to tt alone and ran that
fault on its 30 samples.

The last whole CI run, on a clean clone of b90b137 with an empty HOME, took 24.8 minutes of wall
time and 159.9 CPU minutes (9525 s user and 70 s system time, from `time`); on 2 cores that is
about 80 minutes. Its circuits and benches are those of 4a7f2ee (the commits between change
documents, tests, one import and one comment, and `make netlists` typed out the same benches),
yet each macro run took 672 to 695 s instead of 608 to 626 s, so the sf_cold run passed its
689 s budget by 6 s. The cause of the slower runs was not found; the table above stays from
4a7f2ee, whose runs it states.

Before this work the CI of 4305bce took 198.0 CPU minutes on the machine that landed it and
132.8 on the review's machine. A read run there took 17 to 29 s and here 9 to 15 s, and a macro
run 898 to 974 s there and 608 to 626 s here, so this machine runs at about the review machine's
speed, and on it the CI grew from about 133 to 151 CPU minutes. The goal of about 40 fewer was
not met. The interlock's rows, the restored fault and the longer wake bench added about 25
minutes: the cycle bench 9, its fault 4, the model's fault 6, the wake bench's second read and
running clock about 3, the power-up states about 1 and the read bench's nominal runs about 1. A
macro run and a read run cost what they did. A trapezoidal integration of the two-cycle pilot
took 10% less CPU but moved its supply current by 1.8%, so it was not adopted. That leaves about
49 CPU minutes under the 200 on this machine for the write-assist variant and the drawn array,
which plans about 15; the variant's share is about 34.

The large transients run at reltol 1e-3 with vntol 1e-5, abstol 1e-10 and a 1e12 ohm shunt on
every node, and the read bench at reltol 1e-3 with abstol 1e-11 and the shunt. The wake,
sleep_short and read benches hold their largest step to 0.1 ns, the macro bench to 0.2 ns and
ready_race to 0.05 ns, and every generated bench but powerup and write_pulse, and the read bench,
use KLU (KLU stalled the powerup bench at 0.79 us when it was tried).
`doc/design_notes.md` says why.

## Release

`signoff run --release` was run once on each configuration, on the tree of commit a9cf6b9 with
documentation edits only, and was not run again on the reworked loop or the interlock. A release
run of murrep cannot pass while its planted fault bitcell_narrow_access stays open. Their checks and last lines, as printed:

```
signoff 1.6c: column (analog, ihp-sg13g2); logs in build/signoff/column
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   lef          not laid out, so not checked: bitcell, precharge, sense_amp; no block is handed over with a LEF
PASS  lock         1 of 1 items passed, 0 s
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 5 s
PASS  spec         4 of 4 items passed, 6 s
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 2 s
figures: column.area_um2=165.15
SIGNOFF PASS column: 6 passed; not applicable: lef, rebuilt, goals

signoff 1.6c: murrep (models, ihp-sg13g2); logs in build/signoff/murrep
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: ...
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: ...
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: ...
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: ...
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         24 of 24 items passed, 887 s
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 221 s
SIGNOFF PASS murrep: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The N/A lines of murrep are cut after their first words here; each reads in full "no Liberty is
given, and [[spec]] rows judge the model: the macro is judged by its own transistor benches and
its Python model, not by Liberty tables". The notes that signoff printed under spec and faults
are left out. The write-assist variant stands in `signoff/pending` as a part for later, beside the
listed fault.

## Open items

`signoff/pending` lists what is not met or not built, and CI prints it. It holds two rows: the
planted fault `bitcell_narrow_access`, which model_split does not catch (a listed miss, so the
murrep configuration ends SIGNOFF OPEN), and the write-assist variant for lower supply, which the
specification announces for later. Design failures met on the way are in `doc/design_notes.md`,
and the review of the plan in `doc/design_review.rst`.

These are known and written down, but gate nothing. The first five are design goals that were not
reached; each has its attempts in `doc/design_notes.md`.

- The split at sense enable on nominal devices at tt is 393 mV, against a goal of 150 to
  300 mV. Three stages after the replica crossing take about 125 ps at tt whatever their width,
  while the bitline slews 2.3 mV/ps, and the done reset's drain adds a little more. The worst
  sample at every corner is far above the 60 mV row.
- The word line falls 255 ps after sae at tt, against 150 ps aimed for, and the low bitline is at
  136 mV when it has fallen to half supply, against half supply. finish rises 130 ps after done,
  the word line driver's pull-down takes 75 ps, and a faster reset broke the header's 3% drop.
- Wake to the first correct read is 4.78 ns at ss_cold against a goal of 4 ns. The rail and the
  33 bitlines take about 1.1 ns from the small stage to the replica bitline's sensor, the user's
  rule 0.5 ns and the read itself 2.2 ns.
- The header leaks 278 nA at ff_hot against 200 nA, because no lv width meets both that and
  the 3% drop. The sleep control is at 109 nA against its 120 nA, and the retention current,
  1.106 uA, is within its 3 uA row.
- The interlock makes the shortest cycle 4.5 ns at ss_cold, against 3.8 ns for the loop without
  it, so the stated cycle is 5 ns.
- The self-test's 84 flip-flops on the always-on supply leak about 2.0 uA at ff_hot, from the kit's
  transistor netlist of the flip-flop in the sleep bench (the kit's only fast Liberty, at -40 C,
  gives 67 nA). With the macro that is about 3.1 uA, above 3 uA. The specification's row covers
  the array and the gated periphery only, so it stays met, but the self-test needs its own supply
  gating in sleep.
- The model takes its timing from the read bench's own access, holds the amplifier's offset
  sigma, taken at the corner's supply, over the whole curve, and its noise is an estimate from
  .noise.
- The sense amplifier's latch restore takes 0.83 ns to bring the losing node to 98% of vvdd in
  the drawn column at ss_cold (1.5 um devices would take 0.42 ns); the interlock keeps the next
  word line off for longer.
- Some runs of the cycle bench stall in ngspice's step control on vdd: 5 of the 66 runs of the
  recorded mismatch sweep at the cold corners, and one nominal run at 2.6 ns at ss_cold, none of
  CI's.
- The datasheet's tables and curves are from the first landing and were not rerun on the reworked
  loop, wake and interlock.
- `--schematic` runs of the generated benches fail, because they probe the extracted column's
  net names.
- Not run on the interlocked loop: the crossings, the sleep_race, sleep_short, wake offset and
  forced-VVDD sweeps, the long-sleep state, the low-supply check and the datasheet's curves.
  Not run at all: the long-sleep state at the cold corners, mismatch on the macro, wake and case
  benches, and the self-test's flow with separate high-RC and low-RC extractions (both corners use
  the flow's one extraction).
