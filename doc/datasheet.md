# murrep datasheet

murrep is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2 for the always-on domain of a
power-management chip. It runs from one supply, VDD, from 1.08 to 1.32 V and -40 to 85 C, and
every device is sg13_lv MOS. The sense amplifiers are enabled by a replica bitline, so the
bitline split at sense time tracks process, supply, temperature and local mismatch. In sleep a
PMOS header turns the periphery off while the array keeps its data on VDD, and the first read
after wake is correct within 6.7 ns of SLEEP falling. A March C- self-test in SystemVerilog sits
beside the macro and tests it at power-up and on request.

Note that the tables and curves of this datasheet come from the first landing (the CI run of
a9cf6b9) and were not rerun after the rework of the self-timing loop and the wake, nor after the
interlock between accesses; the timing rules below are the interlocked loop's. That rework
changed the split at sense enable (293 to 393 mV on nominal devices, extracted column), the wake
(5.13 ns at ss_cold, extracted columns), the model's agreement and the read failure curve, all from
the CI run of 4305bce. The README's results hold the figures of the current tree.

## Block diagram

```
                 VDD (always on)                                  VVDD (gated)
   SLEEP ---> [sleep_control] -- clamp, iso, rst, small_n, big_n, vclamp --> [header] --> VVDD
   CLK, CE -> clock gating latch, mutual exclusion with SLEEP, access state act, READY
                   |  act                                   ^ done
   WE, A[3:0] --> [control] -- wl_en, pre_n, wr_en, sae, sae_n, hold
                   |  al[3:0], wl_en
                 [row_decoder] -- wl[15:0] --------------+-- rwl (replica row)
                   16 x [column]: 16 bitcells,            |
                   precharge, sense_amp                 [replica]: 16 cells held at 0,
   D[15:0] -> 16 x [write_driver] -> bl, blb             all on rwl, rbl -> detector -> done
   sense_amp -> 16 x [output_latch] -> isolation on VDD -> Q[15:0]

   sequencer <-> [murrep_bist: March C- engine, port multiplexer] <-> CE, WE, A, D, SLEEP, Q, READY
```

A rising CLK edge with CE high starts an access. The addressed word line and the replica word
line rise through matched decoder paths, sixteen replica cells discharge the replica bitline, and
when it crosses the detector threshold, done ends the word line pulse and, on a read, raises
the sense enable two gates later. A write uses the same self-timed pulse. SLEEP is granted once
no access is active, the header turns off and VVDD is clamped to VSS. On wake READY rises once
VVDD and the replica bitline are sensed high.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | always-on supply and ground, the only supply pins |
| CLK | input | a rising edge starts an access when CE and READY were high while CLK was low |
| CE | input | access enable, sampled at the rising edge of CLK |
| WE | input | write when high, read when low, sampled with CE |
| A[3:0] | input | word address, sampled with CE |
| D[15:0] | input | write data, sampled with CE |
| Q[15:0] | output | read data, changed only by a read, driven low from the sleep grant until READY |
| SLEEP | input | high requests sleep, and the array keeps its data |
| READY | output | high once the wake sequence is done, low from the sleep grant on |

## Timing rules

- The minimum cycle is 5 ns, CLK high and CLK low at least 1 ns each, and CE, WE, A and D must be
  stable from 1 ns before the rising CLK edge to 1.5 ns after it. These were swept on
  murrep_critical at every corner, with 10 mismatch samples at ss_cold and sf_cold: every edge was
  taken down to 4.5 ns at ss_cold, CLK high of 0.5 ns and low of 0.3 ns served, and A, WE and D
  needed 1.1 ns of hold and CE 0.5 ns of setup at ss_cold (the README's port rules and
  doc/sweeps/README.md name the runs).
- An edge inside the minimum cycle is either ignored as a whole or taken as a whole on its own
  inputs, never started late. An ignored edge is not reported.
- The first CLK edge after wake must come at least 0.5 ns after READY rises. An earlier edge is
  either ignored or taken whole.
- Read data is valid from the access time after the edge until the sleep grant. Take Q at the
  next rising edge. Q is forced low at the grant, so SLEEP must stay low until the read data has
  been captured.
- Sleep is granted once the access is done, even while CLK stays high. A new access needs CLK to
  fall and rise again. An edge after the grant, or while READY is low, is ignored.

## Electrical characteristics

Every figure below comes from one CI run, `.ci/run` on a clean clone of commit a9cf6b9
(`signoff run signoff/murrep.toml`, SIGNOFF PASS). The corners are tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C), ff_hot (1.32 V, 85 C), sf_cold (1.08 V, -40 C) and fs_hot (1.08 V, 85 C), and
mismatch rows take 30 fixed-seed samples at each. The source column says what was simulated:
"extracted column" means that the drawn column's extraction (capacitance only) stands in for
the critical column, with the other blocks on their schematics, and "model" means the Python
model with its parameters from that corner's block runs. The table was typed out by
`scripts/corner_table.py` from the run's values.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|
| Bitline split at sae, worst of 30 samples (mV) | 724 | 627 | 761 | 555 | 712 | extracted column, read |
| Bitline split at sae, mean of 30 samples (mV) | 804 | 704 | 833 | 625 | 785 | extracted column, read |
| Read SNM at 1.08 V, mean - 3 sigma (mV) | 163.9 | 192.7 | 131.4 | 201.0 | 122.7 | schematic bitcell, snm |
| Write margin at 1.08 V, mean - 3 sigma (mV) | 283.1 | 243.6 | 313.2 | 212.4 | 350.0 | schematic bitcell, write |
| Data retention voltage, mean + 3 sigma (mV) | 135 | 150 | 155 | 220 | 164 | schematic bitcell, drv |
| Wake to first correct read (ns) | 4.16 | 6.64 | 3.08 | 5.30 | 5.41 | extracted columns, wake |
| Read access, CLK to Q (ns) |  | 2.64 |  |  |  | extracted column, access |
| Supply current, 50 MHz reads and writes, murrep_critical, so the whole macro draws more (uA) | 81.4 |  |  |  |  | extracted column, macro |
| Retention current (uA) |  |  | 1.08 |  |  | extracted columns, sleep |
| Split at sae, nominal devices (mV) | 820 | 727 | 849 | 645 | 800 | extracted column, read inside the model bench |
| Split at sae, model (mV) | 742 | 665 | 757 | 574 | 739 | model |
| Model against transistors (%) | 9.6 | 8.5 | 10.8 | 11.0 | 7.7 | model |
| Split sigma over cell and replica mismatch (mV) | 35.4 | 48.4 | 26.2 | 40.3 | 34.3 | model |
| Sense offset sigma (mV) | 8.3 | 8.1 | 8.4 | 8.2 | 8.4 | model, 16 sampled amplifiers |
| Sense input noise, estimate (mV rms) | 4.7 | 5.7 | 4.5 | 1.7 | 6.4 | model, .noise |
| Read failure per macro at the corner's supply | 5.4e-89 | 2.7e-39 | 2e-160 | 5.8e-42 | 7.5e-92 | model |
| Read failure per macro at 0.6 V | 3.1e-05 | 0.16 | 1.5e-11 | 0.1 | 4.8e-13 | model |

| Specification | Limit | Result | Where | Source |
|---|---|---|---|---|
| Read access, CLK to valid Q | at most 8 ns | 2.64 ns | ss_cold | extracted column |
| Bitline split at sense enable, every sample, correct read | at least 60 mV | 555 mV worst, 0 read errors | sf_cold | extracted column |
| Read SNM at 1.08 V, mean minus three sigma | at least 60 mV | 122.7 mV | fs_hot | schematic bitcell |
| Write margin at 1.08 V, mean minus three sigma | at least 100 mV | 212.4 mV | sf_cold | schematic bitcell |
| Wake to first correct read, all data retained | at most 50 ns | 6.64 ns, no bit lost | ss_cold | extracted columns |
| Retention current, array and gated periphery | at most 3 uA | 1.08 uA | ff_hot | extracted columns |
| Supply current, alternating 50 MHz reads and writes | at most 200 uA | 81.4 uA on murrep_critical, so the whole macro draws more | tt | extracted column |
| Model split against the transistors | at most 15% | 11.0% | sf_cold | model and extracted column |
| Data retention voltage, mean plus three sigma (stretch) | at most 0.7 V | 220 mV | sf_cold | schematic bitcell |

The split is large at every corner because the bitline keeps falling at 2 to 3 mV/ps through
the two gates from done to sae. At tt the split is 321 mV when done fires in the model and
346 mV on transistors, and the rest comes in those two gates. The model's split was 8 to 11% below the
transistors' at every corner. That was timing, not the sae edge: the model sensed 21.5 ps early at tt,
because its timing run timed a first access without the column and its replica integration was
6 ps early (doc/design_notes.md, Model).

## Read failures against supply

A read fails when the split at sense enable is smaller than the amplifier's offset plus its
noise. The model gives the split's mean and its sigma over the mismatch of the cell and of the
replica cells, the amplifier's offset sigma from 16 sampled amplifiers (8.1 to 8.4 mV), and
an estimate of its input noise (1.7 to 6.4 mV rms, from .noise at its decision point, because
ngspice has no periodic noise analysis). Per macro, with all 256 bits read:

| Supply (V) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 0.60 | 3e-05 | 0.2 | 1e-11 | 0.1 | 5e-13 |
| 0.70 | 2e-10 | 0.0001 | 9e-20 | 4e-05 | 1e-21 |
| 0.80 | 2e-18 | 7e-10 | 1e-31 | 1e-10 | 1e-33 |
| 1.00 | 5e-45 | 8e-28 | 5e-68 | 7e-30 | 2e-71 |
| 1.08 |  | 3e-39 |  | 6e-42 | 7e-92 |
| 1.20 | 5e-89 |  |  |  |  |
| 1.32 | 6e-122 | 5e-89 | 2e-160 | 3e-93 | 2e-165 |

Toward 0.6 V the cold corners fail first, because the cell's read current spreads widely near
threshold while the replica averages four cells. The model was checked there against the
transistors: the critical cell read as 0 and as 1 in 100 mismatch samples at ss_cold at each of
0.5 and 0.55 V, through a copy of the read bench with every time stretched 300 times
(`make low_supply`, doc/low_supply/summary.txt).

| Supply | Samples read (void) | Sensed wrongly | Q wrong | Split, mean and sigma of the samples (mV) | Model: split and sigma (mV) | Model: a sample fails |
|---|---|---|---|---|---|---|
| 0.50 V | 97 (3 stalled) | 4 (4.1%) | 10 | 190 and 136 | 259 and 123 | 3.7% |
| 0.55 V | 63 (37 stalled) | 5 (7.9%) | 6 | 263 and 109 | 298 and 118 | 1.2% |

The counts are close to the model's at 0.5 V and six times the model's at 0.55 V, but the
mechanism is not the model's. At 0.5 V every sample sensed wrongly had a negative split: the
cell held the wrong value when sae fired, because the write through the self-timed pulse or the
read itself had flipped it. At 0.55 V the amplifier decided wrongly with 56 to 181 mV of split
of the right sign. In sample 10 the falling line was at 0.39 V when sae fired, which is about
where the PMOS isolation devices stop conducting at ss_cold, so the latch probably no longer
followed it. That cause was read from the failing runs' figures and was not traced device by
device. The model counts only splits smaller than the offset, so it represents neither
mechanism, and below 0.6 V it fails this check in kind whatever the counts say. Within the
specified supply (1.08 to 1.32 V) the model predicts no failure worth counting at any corner. More samples stalled in
ngspice's step control at 0.55 V than at 0.5 V, and a stalled sample is left out of the counts.

## Curves

The curves are drawn by `scripts/plots.py` (`make plots`) from the same CI run, from the snm and
wake decks run at tt on nominal devices (`datasheet/murrep_datasheet.toml`), and from the
low-supply summary.

![Split at sense enable over the mismatch samples](plots/split_samples.png)

![Read failures against supply](plots/read_failures.png)

![Read butterfly](plots/butterfly.png)

![Wake and the first read](plots/wake.png)

## Self-test

The self-test `murrep_bist` (rtl/) runs March C-, up(w0); up(r0,w1); up(r1,w0); down(r0,w1);
down(r1,w0); up(r0), over the 16 words with five data backgrounds: the checkerboard (0x5555 on
even words, 0xAAAA on odd), 0x3333, 0x0F0F, 0x00FF and solid 0x0000, so that every pair of bits
inside a word is written to different values in one of them. A run is 800 accesses and takes 804
clock cycles from READY to done, 16.08 us at 50 MHz (the self-test bench in the same CI run).
It runs after every reset, once READY has risen, before the sequencer may load data, and
whenever bist_request rises. Its port
multiplexer hands the macro back only between accesses, holds SLEEP low while the self-test
owns the macro, and launches every macro input on the falling edge of clk so that the timing
rules above are met. A run overwrites every word and leaves 0x0000 in a fault-free array.

| Port | Direction | Function |
|---|---|---|
| clk | input | system clock, 50 MHz, the same net as the macro's CLK |
| rst_n | input | asynchronous reset, active low; every reset starts a self-test |
| bist_request | input | a rising level, sampled at a rising edge of clk, starts a self-test |
| seq_ce, seq_we, seq_a[3:0], seq_d[15:0], seq_sleep | input | the sequencer's access and sleep request, passed on at the falling edge of clk while seq_grant is high |
| seq_grant | output | the sequencer may launch accesses while it is high |
| mem_ce, mem_we, mem_a[3:0], mem_d[15:0], mem_sleep | output | to the macro's CE, WE, A, D and SLEEP |
| mem_q[15:0], mem_ready | input | the macro's Q and READY (READY synchronised inside) |
| bist_busy, bist_done, bist_pass, bist_fail | output | status of the current or last run |
| bist_fail_addr[3:0], bist_fail_bit[3:0] | output | word and lowest failing bit of the first failing read |
| bist_fail_count[7:0] | output | failing reads of the run, saturating at 255 |

Coverage, from the self-checking bench against a behavioural macro with one injected fault a
run (`sh tb/run_bist.sh`, bench bist of the same CI run, RTL in Icarus): every stuck-at, transition, inversion, idempotent and state coupling
fault (between two words and between two bits of one word) and address decoder fault (no
access, two words for one address, two addresses for one word) that was injected was detected,
and each single stuck-at reported its own word and bit. March C- does not detect data retention
faults or deceptive read-destructive faults, and the bench lists both as expected misses.

## Area

| Part | Size | Source |
|---|---|---|
| bitcell, at its pitch | 3.92 x 1.155 um = 4.53 um2 | drawn |
| column: 16 bitcells, precharge, sense amplifier | 4.32 x 38.23 um = 165.15 um2 | drawn |
| array of 16 columns | about 2,640 um2 (16 drawn columns side by side) | estimate, not drawn |
| self-test and multiplexer | 9,502 um2 of standard cells, 50% utilisation on a 175 x 175 um die | the stock OpenROAD flow, in the CI run of a9cf6b9 (bench bist_flow) |

The decoder, control, replica, sleep control, header, write drivers and output latches are not
drawn yet, so the macro's own area is not given.

![The drawn column](column.png)

## Changes from the reference cell

The bitcell starts from the regular 6T cells of the paper "Systematic and random variability
analysis of two different 6T-SRAM layout topologies" (Amat et al.), section 2.1, drawn at 45 nm
with straight rectangles, every layer in one direction, and no local interconnect. Its devices
are W/L = 90/50 nm for pull-up and access and 140/50 nm for the pull-down, a cell ratio of 1.55.
The murrep cell keeps the regular style and changes the sizes for this kit:

| Feature | Reference cell, 45 nm | murrep, SG13G2 | Reason |
|---|---|---|---|
| cell ratio, pull-down over access | 1.55 | 1.0 (0.31 um over 0.31 um) | access and pull-down share one straight active, so they have one width. The read margin comes from the access device's source riding up on the storage node, and the read SNM still holds 122.7 mV (mean minus three sigma) at 1.08 V. |
| access width | 90 nm, the minimum | 0.31 um | a contacted active is at least 0.30 um (0.16 um contact, 0.07 um enclosure on each side), and the access device shares its active with the pull-down. At minimum length its halo keeps its leakage lowest, and a longer access device would barely lose drive in this kit. |
| pull-up | 90/50 nm | 0.30/0.13 um | 0.30 um is the narrowest straight active that carries a contact. One poly line serves both devices of an inverter, so the pull-up has the pull-down's length, 0.13 um. It still loses the write fight against the access device at sf_cold, with a write margin of 212.4 mV. |
| local interconnect | none, the 45 nm kit had none | none, SG13G2 has none | q and qb reach the far inverter's gate through short Metal2 links, which makes the q diffusion 0.515 um long: the two Via1 landings need 0.22 um between them. Its junction is in the schematic. |
| actives | straight | straight, along the bitline | every layer keeps one direction, poly and Metal1 across the cell, bitlines on Metal2, word lines on Metal3, and dummy poly closes the array edge. |
| cell area | 0.81 um2 | 4.53 um2 | the kit's minimum rules at 130 nm. The kit's own array tile, read from its GDS for comparison, is 3.50 um2 a cell. |
