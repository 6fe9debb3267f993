# Recorded sweeps

`make sweeps` runs the sweeps that are too long for CI and writes what `signoff sim` printed into
this folder, failures included. Each file comes from one run of its make target on the benches as
committed with it, and starts with the command that wrote it. signoff cuts its line for a run after
30 figures, so the wake and sleep_short records end with the last figures that each run's log
printed. A run that ngspice aborted is marked void there, whatever its log printed before the stop.

| File | Target | Bench | Corner | Swept | Result |
|---|---|---|---|---|---|
| ready_race_tt.txt | ready_sweep | ready_race | tt | first CLK edge after a long sleep, a read of word 15, from 1.0 ns before to 1.0 ns after READY | ignored whole at -1.00 to 0.10 ns, taken whole at 0.20, 0.30, 0.50 and 1.00 ns, 0 partial errors and 0 bit errors at all 9 points |
| sleep_race_tt.txt | race_sweep | sleep_race | tt | SLEEP from 1 ns before to 3 ns after the CLK of a write of word 15 | SLEEP won at -1, -0.2, 0, 0.05 and 0.07 ns, the write won at 0.1, 0.2, 0.3, 1 and 3 ns, 0 bit errors at all 10 points |
| sleep_short_tt.txt | short_sweep | sleep_short | tt | SLEEP pulse of 0.45 to 3.5 ns, ending from 0.01 ns before to 3.02 ns after the grant | 0 bit errors and 0 read_sleep errors at all 7 points |
| sleep_state.txt | sleep_state | sleep_state | tt, ff_hot | the whole macro asleep for 10 ms from idle, floating nodes at 1 us to 10 ms | see below |
| vvdd_force_ff_hot.txt | vvdd_sweep | vvdd_force | ff_hot | VVDD forced from 0 to 1.32 V through 1 ohm with the header off | supply current of 1.17, 1.22, 7.22, 13.0, 22.3, 4.14, 1.05 and 0.76 uA at 0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2 and 1.32 V |
| wake_sleep_offset_tt.txt | sleep_sweep | wake | tt | SLEEP from 1 ns before to 3 ns after the write's CLK on the whole macro | the write won at 0.1, 0.3, 1 and 3 ns with 0 bit errors and 0 clock-high errors. At -1, -0.2 and 0 ns SLEEP won and the bench printed 32 bit errors for the write that it expects |

| cycle_periods_CORNER.txt | cycle_periods | cycle | each corner | period of back-to-back accesses from 5 down to 2.2 ns, nominal devices | every edge taken down to 3.0 ns (tt), 4.5 ns (ss_cold), 2.2 ns (ff_hot), 3.4 ns (sf_cold) and 3.6 ns (fs_hot); below that edges are ignored whole, 0 partial accesses at all 55 points; one run at ss_cold and 2.6 ns stalled and is void |
| cycle_samples_ss_cold.txt, cycle_samples_sf_cold.txt | cycle_sweep | cycle | ss_cold, sf_cold | 10 mismatch samples and nominal devices at 3.6, 4.5 and 5 ns | ss_cold: every edge taken at 4.5 and 5 ns, edges ignored whole at 3.6 ns; sf_cold: every edge taken at all three periods; 0 partial accesses. Five runs stalled and are void: ss_cold sample 9 at 4.5 ns and sample 4 at 5 ns, and sf_cold sample 6 at all three periods |
| cycle_clock_high.txt | clock_width_sweep | cycle | ss_cold, ff_hot | CLK high from 0.3 to 4.7 ns in a 5 ns cycle | every edge taken from 0.5 to 4.7 ns high at ss_cold and from 0.3 ns at ff_hot; at 0.3 ns high and ss_cold two edges were ignored whole |
| cycle_input_change.txt, cycle_ce_change.txt, cycle_we_change.txt, cycle_address_change.txt, cycle_data_change.txt | window_sweep | cycle | ss_cold, ff_hot | the time after an edge at which all inputs, or one group, take the next edge's value, 0.2 to 4.8 ns in a 5 ns cycle | A, WE and D need 1.1 ns of hold at ss_cold (fail at 0.8 ns) and 0.5 ns at ff_hot (fail at 0.2 ns), with partial accesses where they change too soon; CE needs 0.5 ns of setup at ss_cold (at 0.2 ns one edge was ignored whole) and no hold in the range |
| ready_race_ss_cold_ff_hot.txt | ready_sweep | ready_race | ss_cold, ff_hot | first CLK edge after a long sleep from 1.0 ns before to 2.0 ns after READY's time at tt | ignored whole up to 0.25 ns (ss_cold) and 0.11 ns (ff_hot) after READY, taken whole from 0.56 and 0.41 ns, 0 partial errors and 0 bit errors at all 20 points |

The records up to vvdd_force_ff_hot.txt were made by one `make sweeps` on the tree of the
self-timing and wake rework (ready_sweep again after the bench's READY time was moved to 2.60 ns),
82 CPU minutes in all, and every run finished. They were not made again on the interlocked loop.
The cycle records and ready_race_ss_cold_ff_hot.txt were made on the interlocked loop, the cycle
records with `SWEEP_CORES=6` (cycle_periods) and `SWEEP_CORES=8` (the others) on 8 cores.

## Back-to-back accesses

The cycle bench runs 13 edges on murrep_critical: read-read, read-write, write-read and
write-write pairs of words 15 and 14 with opposite data in column 15, each way round, an edge with
CE low and a last read. Inputs take the next edge's value a set time after each edge (1.5 ns
unless swept). `bit_errors` holds every edge to its access (each read's Q at the next edge and the
31 real cells at the end), so a skipped edge counts. `partial_accesses` counts only what must never
happen: act rising more than 1 ns after its edge, an access without exactly one pulse of its own
word line, a cell or a real Q bit off the memory that the started accesses leave, Q moving after a
read has ended or during a write, and an access on the CE-low edge. `ignored_edges` counts edges
with CE high that started nothing.

The interlock shows as edges ignored whole below each corner's shortest cycle, never as a partial
access, as long as the inputs keep to their window. Inputs that change inside the hold time give
partial accesses, which the port rules exclude. The stalls are ngspice's step control on vdd
("timestep too small"), in runs with mismatch at the cold corners and one nominal run at 2.6 ns;
the FIGURES lines mark them void.

## First edge after wake

The ready_race bench starts murrep_critical asleep from the long-sleep state, lets SLEEP fall at
1 ns and clocks a read of word 15 through a kit buffer at `clock_offset` from READY's time at tt.
A second read follows at 10 ns. Before the second edge, Q equal to word 15 means the first edge
was taken (`first_edge = 1`), and Q still at the 0 that the output latches are reset to means it
was ignored (`first_edge = 0`). `partial_errors` counts the bits that match neither outcome, plus
one where the access state `act` disagrees with Q. Note that only the eight bits at 1 in word 15
tell the two outcomes apart, so `act` is what catches an access that left Q at 0. `bit_errors`
counts the second read, the 31 real cells at the end, READY, and a second edge that started no
access. `late_edge_lost` is 1 where an edge 0.5 ns or more after READY was ignored.

On the interlocked loop (ready_race_ss_cold_ff_hot.txt) READY rose at 2.98 ns into the run at
ss_cold and 1.97 ns at ff_hot. At ss_cold edges up to 0.25 ns after READY were ignored and those
from 0.56 ns were taken; at ff_hot an edge 0.11 ns after READY was ignored and those from 0.41 ns
were taken. Every one of the 20 runs was whole (0 partial errors, 0 bit errors), and no edge 0.5 ns
or more after READY was lost.

On the earlier loop (ready_race_tt.txt), READY rose 1.53 ns after SLEEP fell (2.59 to 2.60 ns into the run). At tt the edge was ignored up
to 0.10 ns after READY and taken from 0.20 ns, each time whole, as on the first landing. A finer
run of the first landing's bench put the boundary between 0.1728 and 0.1742 ns at the pins; it
was not repeated for this record. An edge less than 0.5 ns after READY is not always ignored, but
it is never half taken. The other corners of that loop were not swept.

## Sleep against a write

sleep_race races SLEEP against the CLK of a write of word 15 on murrep_critical, then sleeps,
wakes and reads word 15. `winner` is 1 where the write won. At tt SLEEP won up to an offset of
0.07 ns (0.061 ns between the edges at the pins) and the write won from 0.1 ns (0.088 ns), as in
the earlier records. Where the write won, the grant came 2.59 to 2.69 ns after CLK at offsets of
0.1 to 1 ns, and 3.47 ns after it at 3 ns, once SLEEP had risen.

The wake bench runs the same race on the whole macro, with CLK held high after the write. Where
the write won, VVDD fell below a tenth of VDD 5.29 to 6.19 ns after the edge. Note that the bench
compares word 15 with the written data at every offset, so where SLEEP wins it counts the absent
write as errors. At -1, -0.2 and 0 ns `winner` is 0, and the 32 errors are the 16 bits of Q and
the 16 cells of word 15 holding their old data. Its error figures are meaningful for this sweep
only where the write wins.

## Short SLEEP pulse

sleep_short ends a SLEEP pulse around the grant, reads word 15 on the first edge after READY,
then reads it again with SLEEP 0.3 ns after the edge. The grant came 0.46 to 0.48 ns after SLEEP
rose, so the 0.45 ns pulse ended 0.01 ns before it and the others from 0.08 to 3.02 ns after it.
VVDD fell to between -5 and 20 mV, and Q showed the read data 1.11 ns before the grant.

## Step control

No run of this record stopped in the step control. On the first landing two of the 24 runs of the
sleep_race and wake sweeps stopped with "timestep too small" on vdd, and copies of both decks with
the largest step at 0.05 ns ran through. The ready_race bench limits its step to 0.05 ns for the
same reason.

## Gated rail forced

With the header off and VVDD forced against the clamp, the supply current at ff_hot peaks at
22.3 uA at 0.8 V, about seven times the 3 uA retention budget. It is under 3 uA only at 0 and
0.2 V and at 1.2 and 1.32 V. The retention budget therefore rests on the clamp holding VVDD at 0 V
in sleep, where the current is 1.17 uA. The record does not show which devices draw the current
in between.

## Long sleep

The long sleep shows where the wake and sleep benches start. The bitlines leak down through the
precharge devices to the clamped rail until the cells' own leakage balances them, at 37.95 mV (bl)
and 37.96 mV (blb) at tt after 1 ms, and at 45.49 and 45.51 mV at ff_hot after 100 us. The replica
bitline settles at 29.2 mV (tt) and 1.6 mV (ff_hot), and VVDD stays below 0.05 mV. The supply
current averaged over the last 5 ms is 0.018 uA at tt and 1.168 uA at ff_hot. This record was
made again on the reworked sleep control and header (`make sleep_state`, 1225 CPU s), and moved
the settled levels by less than 1 mV from the first landing's, so the benches keep their start
state. The cold corners
are not in the record, because their leakage is too small for the run to settle, and the
operating point at ss_cold was still in gmin stepping after four minutes with gmin at 1e-15, where
the run was stopped.

The record of sleep_state.txt was made by `make sleep_state` in the working tree, which writes
signoff's output alone, so it does not start with its command.
