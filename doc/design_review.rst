Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan,
working concrete cases through it by reading and arithmetic. A second review of the same plan
added the cases S1 to S5. The first landing was then reviewed by reading its netlists and benches,
re-running CI and probing waveforms (T1 to T5), and the layout plan against the kit's rules (T6
to T10). The drawn column, the model and the self-test were reviewed by re-running CI, probing
waveforms at four corners and held-out seeds (U1 to U13), and the plan for the loop's rework and
the write-assist variant by reading it against those findings (V1 to V4). The reworked loop and
wake were reviewed by re-running CI, reading waveforms, a back-to-back access bench and held-out
seeds (W1 to W13), and the plan for the interlock by reading it against the netlists (X1 to X7). Each finding is listed
with its failing case, its severity, the fix and the test or run that covers it. A test that is not built yet stands in ``signoff/pending`` under the key given
here.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - The replica wordline driven straight from the control led wl[15] by about 0.8 ns, so sae
       fired on a 0 mV split and every access failed at tt.
     - rwl comes from a replica row in row_decoder: a NAND with its address inputs tied true and
       the same driver, loaded like a real row (32 access gates and the same wire). wl_en is the
       last input of both paths.
     - macro bench at tt (function_typical); read bench over both decode paths; access bench
       prints the skew of rwl against wl15 at ss_cold; decoder bench prints it at every corner.
   * - R2
     - serious
     - The split budget ignored the bitline slope during the detector-to-sae delay, which alone
       gives 100 to 400 mV, so a one-term model would miss the 15% agreement.
     - The split has both terms. sae is two gates from done (a NAND with the read flag and the
       sae driver).
     - read bench prints the split at the detector threshold and at sae, every corner and
       sample (split, read_correct). The model bench carries both terms from block runs at each
       corner and is held within 15% of the transistors' read at every corner (model_split,
       7.7 to 11.0% in the final CI run).
   * - R3
     - serious
     - The macro bench on the whole critical top with flip-flops on every bit would take 18 to
       38 minutes a corner.
     - A kit flip-flop only on the timed bit, kit inverters on the others. A two-cycle pilot
       timed the bench first. The macro bench has ``minutes = 45``. The macro, access, wake,
       sleep and case benches run at reltol 1e-3, which halved their time for about 3% in a
       split. The read bench keeps the project's 1e-4, because a few of its mismatch samples
       stalled at 1e-3.
     - The CPU table in the README, from one CI run: the macro bench took 617 to 1228 CPU
       seconds a corner, and the whole run 24 minutes on 8 cores.
   * - R4
     - serious
     - A wake bench starting from a long, leaky sleep needs ms of simulated time, and reading
       back 16 words of the whole macro costs about 20 minutes.
     - VVDD is clamped to VSS in sleep. The wake bench starts from a checkerboard set by
       ``.ic``, sleeps, wakes, reads word 15 once and compares all 256 storage nodes by probing.
     - wake bench (wake, wake_retention) at every corner.
   * - R5
     - serious
     - A floating VVDD at 0.25 to 0.66 V in sleep and a rail detector on VDD drew 5 to 20 uA.
     - An NMOS clamp holds VVDD at VSS in sleep. The VDD-side sensors on VVDD and on the
       replica bitline see 0 V in sleep. Every VVDD signal enters a VDD gate that the grant or
       READY holds (done into the access latch, data_n into the Q isolation).
     - sleep bench at ff_hot (retention_current). ``make vvdd_sweep`` forces VVDD from 0 to
       1.32 V with the header off at ff_hot (doc/sweeps/vvdd_force_ff_hot.txt).
   * - R6
     - serious
     - READY from a 95% rail detector let the first CLK start a read on unrestored bitlines.
     - READY is set on VDD only after VVDD and the replica bitline are both sensed high, plus
       four gate delays. The CLK gating latch takes READY only while CLK is low.
     - wake bench: the first CLK follows READY through a kit delay cell, at every corner.
       ``make ready_sweep`` moves the first edge from READY - 1 ns to READY + 1 ns at tt
       (doc/sweeps/ready_race_tt.txt).
   * - R7
     - serious
     - SLEEP one flop delay after the CLK of a write clamped the wordlines mid-write.
     - A mutual-exclusion element on VDD decides between the gated clock edge and SLEEP. The
       access state lives on VDD, and the grant waits for it to clear. The replica wordline is
       never clamped during an access.
     - wake bench writes word 15 with SLEEP at CLK + 0.3 ns, then sleeps, wakes and reads it,
       at every corner. ``make sleep_sweep`` moves SLEEP from CLK - 1 ns to CLK + 3 ns on the
       whole macro at tt (doc/sweeps/wake_sleep_offset_tt.txt).
   * - R8
     - serious
     - Replica cells with random power-up data could stop done forever, and the sleep control
       had an undefined state.
     - Replica cells hold 0 by wiring. The access latch is reset while READY is low, READY is
       reset while VVDD is low, and the grant is reset by SLEEP low with VVDD low.
     - powerup bench at ss_cold and ff_hot (the project's row ``powerup``), with the latches
       leaning to their worst states by ``.ic``.
   * - R9
     - minor
     - sae and the output latch fired in writes, so Q changed to the written data.
     - sae rises only on reads, and the output latch sets or resets only while sae is high.
     - macro bench checks that Q after each write equals the read before it (real bits).
   * - R10
     - minor
     - Comparing whole words of murrep_critical would count about 225 phantom errors.
     - Benches on murrep_critical compare the 31 real bits only and say so.
     - macro bench.
   * - R11
     - minor
     - A one-stage header gave 30 to 60 mA of inrush at ff_hot.
     - Two-stage header. The large stage first followed a VVDD sensor; since the wake rework it
       is switched through a tapered driver once the replica bitline is restored (U7).
     - wake bench prints the peak supply current, the header drop in the first access and each
       wake step at every corner, and was run once at ff, 1.32 V, -40 C. The header bench that
       copied the drivers was folded into the wake and sleep benches.
   * - R12
     - minor
     - Budget arithmetic of the supply and retention currents.
     - Budgets restated.
     - supply_current and retention_current rows.
   * - R13
     - minor
     - Nothing locked makes the drawn column pass DRC and LVS.
     - The read_access row names the column, which has its layout key in
       ``signoff/murrep.toml``, and ``signoff/column.toml`` (kind analog) holds its DRC, LVS and
       the project's row ``column_read``.
     - ``signoff run signoff/column.toml`` (DRC, LVS, column_read, tie_distance, wide_spacing).
   * - S1
     - serious
     - At ss_cold SLEEP rising 0.05 ns after the CLK of a write was granted before the control
       on VVDD raised its access flag, and the closed gating latch could not stop the access, so
       the write was cut by the clamps.
     - A mutual-exclusion element on VDD decides between the gated clock edge and SLEEP, with a
       filter that holds both outputs low while it is undecided. The access state is on VDD and
       is set by the edge's grant, and the sleep grant waits for it to clear.
     - sleep_race bench: SLEEP at CLK + 0.05 ns, and a sweep of that offset from -1 ns to
       +3 ns. The project's row ``sleep_race`` holds the 0.05 ns case at every corner. At tt
       the sweep gave a whole outcome at every point, the edge winning from an offset of 0.1 ns
       (``signoff sim signoff/murrep.toml sleep_race --corner tt --at sleep_offset=...``).
   * - S2
     - serious
     - READY from done low did not show that VVDD or the bitlines were restored, and a CLK
       right after READY read half-charged bitlines.
     - READY is set on VDD once VVDD and the replica bitline are both sensed above about 0.75 of
       VDD, plus four gate delays. It is reset by the grant and while VVDD is low.
     - wake bench at every corner, the first CLK 0.5 ns after READY through a kit delay cell.
       ``make ready_sweep`` moves that edge from READY - 1 ns to READY + 1 ns at tt
       (doc/sweeps/ready_race_tt.txt).
   * - S3
     - serious
     - A write ends on the read-timed pulse, and no row wrote through it with mismatch, so a
       cell with a weak access device at sf_cold could keep its data.
     - The read bench writes a 1 and then a 0 into the critical cell through the real
       self-timed pulse and reads each back, in 30 mismatch samples at every corner. The
       pulse is not extended: the word line stays up for the replica discharge and the
       access reset, about 0.8 ns at tt.
     - read bench (read_correct), 30 samples at every corner.
   * - S4
     - serious
     - A SLEEP pulse falling about 1 ns after the grant released the clamp with VVDD half
       discharged and the control not reset.
     - The grant is held until SLEEP is low and VVDD is sensed below about 0.35 V. The access
       state is held in reset while READY is low, and READY is reset while VVDD is low.
     - sleep_short bench: SLEEP falling just after the grant, and a sweep of its width. The project's row
       ``sleep_short`` holds it at every corner. At tt widths from 0.45 to 3.5 ns lost no bit.
   * - S5
     - minor
     - A read followed by SLEEP 0.3 ns after its edge completes, but Q is forced low at the
       grant, before a user clocked 20 ns later captures it.
     - The port table states that Q is valid until the sleep grant and that SLEEP must stay low
       until the read data has been captured.
     - The project's row ``sleep_after_read`` (sleep_short bench, every corner): a read with
       SLEEP 0.3 ns after its edge, Q checked at the grant and the cells asleep.
   * - T1
     - serious
     - The wake bench slept about 28 ns and the sleep bench 600 ns, so the bitlines and the
       replica bitline were still at 0.44 V at wake, a state that a sleep of milliseconds never
       leaves.
     - Both benches start asleep from the long-sleep state by ``.ic``: the bitlines at 38 mV and
       the replica bitline at 1.6 mV, the lowest values that a 10 ms run of the whole macro
       settled to (tt and ff_hot, doc/sweeps/sleep_state.txt). The cold corners start from the
       same values.
     - wake, wake_retention and retention_current rows at their corners, from that state.
   * - T2
     - serious
     - The whole CI spent about 185 CPU minutes, about 95 minutes on a 2-core machine before the
       layout, the model and the faults were added.
     - The read bench starts from a fully defined state and uses the large transients'
       tolerances and a 0.1 ns largest step, 12 to 25 s a run instead of 21 to 43 s, with the
       same rows and samples.
     - The CPU table and its sum in the README, from the final CI run.
   * - T3
     - serious
     - With CLK held high after a write, sleep was never granted, because the edge held the
       mutual exclusion while CLK was high.
     - The edge claims the mutual exclusion only while ``armed`` is high. ``armed`` falls when
       the access state is set and is set again only while CLK is low, so a held-high clock
       starts no second access. The grant also waits for done to fall.
     - The project's row ``sleep_clock_high`` (wake bench, every corner): a write with SLEEP
       0.3 ns after its edge and CLK held high, VVDD below a tenth of VDD within 10 ns of the
       edge and before CLK falls, wake, the word read back.
   * - T4
     - serious
     - One of 40 read-bench runs at ss_cold with seed 4242 failed its operating point, because
       the latches were left to the operating point with mismatch.
     - Every latch and storage node of the read bench is set by ``.ic``.
     - ``signoff sim signoff/murrep.toml read --corner ss_cold --samples 40 --seed 4242`` on the
       final bench: no operating point failed, 39 of 40 runs finished with 0 read errors and a
       worst split of 595 mV, and 1 stalled in the step control at 27.8 ns
       (doc/runs/read_ss_cold_seed4242.txt). The stall stays open, listed in the README's
       open items.
   * - T5
     - minor
     - 8 of 30 drv runs at ss_cold reached their operating point through ngspice's transient
       fallback.
     - With the drawable cell the DC converges directly. A nodeset was tried and made 13 of 150
       runs fall back, so it was not kept (doc/design_notes.md).
     - drv row, 150 runs with no "Transient op" in any run log
       (``signoff sim signoff/murrep.toml drv``).
   * - T6
     - serious
     - The 0.15 um pull-up cannot carry a contact on a straight active.
     - The pull-up is a straight 0.30 um active at 0.13 um. Junctions come from the drawn
       diffusion. snm, write and drv were rerun at every corner with 30 samples before drawing.
     - read_snm, write_margin and drv rows; LVS of the column.
   * - T7
     - serious
     - One straight poly line gives the pull-up and the pull-down of an inverter one length.
     - Every cell device is 0.13 um long, so each inverter's gate is one straight rectangle.
     - LVS of the column (``signoff run signoff/column.toml``).
   * - T8
     - minor
     - Dummy poly at the array edge could break Gat.d or form floating devices.
     - The dummy poly lies 0.07 um beyond the unshared diffusion ends and is tied to vss.
     - DRC and LVS of the column.
   * - T9
     - serious
     - The estimated wire loads would count the drawn column's word line and bitlines twice,
       and the estimates followed the cap corner while the extraction does not.
     - The estimates that the extraction holds were dropped. The others are derived from the
       extracted capacitance per um (9.7 fF a bitline, 1.4 fF of word line a column), and are
       written nominal, as the extraction is. The table is in doc/design_notes.md.
     - read bench split terms before and after, every corner (doc/runs/split_terms.txt).
   * - T10
     - serious
     - With the layout, the model, the faults and the self-test added, CI would pass 200 CPU
       minutes, and the ss_cold macro run was already near the 25-minute limit of one run.
     - A CPU budget per bench in the README, the new sleep cases folded into the wake and
       sleep_short runs, and the ss_cold macro run timed with the extracted column. The model
       bench runs its blocks in about a minute a corner (86 to 135 s with its transistor read),
       and the self-test's flow takes about 2 CPU minutes.
     - The CPU table and its sum in the README: the whole CI, faults included, took 121.8 CPU
       minutes (user and system time of every process).
   * - U1
     - serious
     - Three columns side by side gave 206 DRC errors (M1.b at the cell edge in every row) and
       mirrored columns 78 in the periphery, so no macro can be tiled from the drawn column.
     - Taken by the drawing of the whole macro, which puts every shared pad on the pitch line.
     - Not built yet: DRC of three abutted columns and of the whole macro come with that work.
   * - U2
     - serious
     - The datasheet compared our cell with a half-cell box of the kit's cell; ours is 1.51 times
       the kit's placement pitch, not 1.3.
     - Taken by the drawing of the whole macro (pitch against pitch, one central supply track).
     - Not built yet.
   * - U3
     - serious
     - The documents said every layer keeps one direction, which the merged shapes do not.
     - Taken by the drawing of the whole macro.
     - Not built yet.
   * - U4
     - serious
     - The word line stayed on about 1 ns after sae at ss_cold and precharge returned 0.5 ns
       before the word line fell, pulling against an open cell.
     - A latch in the gated control (``finish``), set by done, ends wl_en at once and holds it
       off until act falls. The word-line driver's pull-downs are 2.0 um and the NAND3 PMOS
       4.8 um, so the fall is faster than the rise. Precharge returns only once the replica
       word line is sensed low.
     - read bench: ``precharge_clearance`` (own row, every corner, 60 to 179 ps against -486 ps
       at tt before) and the word line's fall after sae (197 to 405 ps, against 0.42 to 0.95 ns);
       the planted fault ``precharge_from_wl_en`` is caught by that row at every corner (-64 to
       -85 ps).
   * - U5
     - serious
     - sae came 522 ps after the word line at ss_cold, and the split on nominal devices was 645
       to 856 mV, set by gate delay.
     - A skewed detector (4 um PMOS, trip 0.53 to 0.68 of the supply) drives two NAND stages to
       sae, and all sixteen replica cells are on the replica word line. The nominal split at tt
       came down from 820 to about 385 mV. The goal of 150 to 300 mV at tt was not reached: the
       three stages after the replica take about 125 ps whatever their width
       (doc/design_notes.md).
     - split and read_correct rows at every corner with 30 samples (worst 252 mV at sf_cold);
       both split terms and the nominal split printed (293 to 393 mV).
   * - U6
     - serious
     - Writes lived on the read replica's slow pulse.
     - A write timer after done (two inverters and a 1.5 um write branch of the latch, sized at
       sf_cold with mismatch); the write drivers hold until the replica word line is low, then
       precharge returns.
     - write_pulse bench, own rows ``write_pulse`` (at least 100 ps from the far cell's flip to
       the word line's fall, 461 ps at worst) and ``write_release`` (436 ps at worst), 30 samples
       at sf_cold and ss_cold.
   * - U7
     - serious
     - Wake was one serial chain, 6.64 ns at ss_cold, READY came before the large header stage,
       and sae half-fired to 0.51 V on the ramp.
     - Clamp release and small stage (64 um) two gates after the grant; the large stage through
       a tapered driver once the replica bitline is restored; READY from the large stage's gate
       and the restore latch; sae held low by an always-on inverter of READY.
     - wake bench at every corner, each step printed against its budget, inrush, the header drop
       in the first access and sae on the ramp (0.10 to 0.17 V); one run at ff, 1.32 V, -40 C
       (7.07 mA). Wake is 5.13 ns at ss_cold against the goal of 4 ns, limited by the bitlines'
       restore (doc/design_notes.md).
   * - U8
     - minor
     - The retention current's split was not printed and the self-test's flip-flops were not
       counted.
     - The sleep bench prints the split by block and the self-test's 84 flip-flops, from the kit's
       Liberty and from two kit flip-flops simulated at the corner.
     - retention_current row at ff_hot, 1.17 uA with the split printed. With the flip-flops taken
       from the kit's transistor netlist the always-on supply draws 3.16 uA, an open item.
   * - U9
     - serious
     - The model sensed 21.5 ps early at tt, which is 12 to 16% once the split comes down.
     - The model's timing run is the read bench's own circuit and its fourth access, a read after a
       write; the replica capacitance run has a 1 ps sink edge; the high bitline's level comes
       from the timing run (doc/design_notes.md, Model).
     - model_split at every corner (0.3 to 1.8%) and the own row ``model_sae_time`` (-3.3 to
       0.2 ps).
   * - U10
     - serious
     - The failure curve below the corner's supply is not backed by samples at those supplies.
     - Taken by the write-assist variant's model work.
     - Not built yet (the variant stands in ``signoff/pending``).
   * - U11
     - serious
     - The self-test never checks retention through sleep.
     - Taken by later self-test work.
     - Not built yet.
   * - U12
     - serious
     - The datasheet cannot be integrated from (no timing diagram, windows, views).
     - Taken by the drawing of the whole macro, with its views.
     - Not built yet.
   * - U13
     - serious
     - The read bench stalled on vdd in 1 of 40 samples at ss_cold with seeds CI does not use.
     - vdd had only junctions and gates on its 2 ohm source; the bench now has 20 pF of
       decoupling beside the macro, as a real macro sees. That alone did not cure the stall (2 of
       150 CI samples at tt stalled as act crossed the control in 70 ps steps), so the read bench
       takes act from a kit flip-flop without the sleep control, and the macro bench limits its
       step to 0.2 ns (doc/design_notes.md).
     - read at ss_cold, 40 samples with seed 4242 and 40 with seed 9001, on the final bench
       (doc/runs/read_ss_cold_heldout_seeds.txt); every run of CI's read rows.
   * - U13, minor items
     - minor
     - The sense amplifier's NMOS pair is drawn ABBA with unequal drains (0.544 against
       0.304 um2), its dummy gates float and its PMOS pair is not common-centroid; bl has 9
       diffusion contacts and blb 8 at the array ends; the precharge and sense amplifier
       schematics had no junction areas; pins are text only; density is not run; the flow's
       departures from the platform were not written down; the multiplexer passed the
       sequencer's SLEEP for one cycle after the claim.
     - The precharge and sense amplifier schematics carry the drawn junctions, unequal drains
       included. The multiplexer cuts SLEEP at the claim. The layout items and the flow's notes
       are taken by the drawing of the whole macro.
     - LVS of the column (the kit's netgen setup ignores junction areas); the self-test bench and
       its flow; the layout items are not built yet.
   * - V1
     - serious
     - sae gated by act would be a 0.49 ns pulse, and a combinational wl_en from done would open
       the word line a second time once precharge returns.
     - The done latch in the gated control; sae falls only when act falls, and act clears only
       after the access is reported finished.
     - read bench, 30 samples at ss_cold and sf_cold: own rows ``sense_latch_margin`` (the output
       latch settled before sae falls), ``word_line_single_pulse`` and ``word_line_pulse``
       (exactly one pulse an access); sae width printed.
   * - V2
     - serious
     - The negative-bitline boost assumes a fixed level that the flipping cells pull back.
     - Taken by the write-assist variant.
     - Not built yet (``write_assist`` in ``signoff/pending``).
   * - V3
     - serious
     - The per-run CPU budgets already added up to 195 of the 200 CPU minutes.
     - Budgets re-cut from the final CI run's measured CPU with a 10% margin, each new run
       budgeted; KLU in every large bench, the read bench without the sleep control, the model's
       fault on its own tests. Not met in full: the CI took 198.0 CPU minutes, the budgets add up
       to about 250 and no room is left for the variant's 40 minutes.
     - The CPU table and its sum in the README, from the final CI run of 4305bce.
   * - V4
     - serious
     - READY waiting for a 2.5 pF stage pulled by three NMOS would make wake 7 to 9 ns, and a fast
       driver would pass 10 mA.
     - Tapered driver after the restored replica bitline, the small stage sized at ff, 1.32 V,
       -40 C.
     - wake bench at every corner and the ff, 1.32 V, -40 C run: peak supply current and each
       step against its budget.
   * - W1
     - serious
     - The planted fault ``bitcell_narrow_access`` was no longer caught by model_split (13 to 15%
       against 15%) and had been taken out of signoff's fault list, with the miss written only in
       README prose.
     - The fault is back in ``signoff/murrep.toml`` with ``fails = "spec:model_split"`` and listed in
       ``signoff/pending`` as ``murrep:faults:bitcell_narrow_access`` with its figure.
       ``model_one_term`` stays beside it.
     - CI prints the pending row, and the murrep configuration ends SIGNOFF OPEN on that one item.
   * - W2
     - serious
     - The model copies the timing it is compared with.
     - Taken by the write-assist variant's work on the model, which builds every parameter from
       block runs.
     - Not built yet; model_split and model_sae_time still run on today's model.
   * - W3
     - serious
     - Back-to-back accesses went wrong below 3.8 ns at ss_cold with READY high: wrong reads, a lost
       write, an edge started 1.1 ns late on later inputs.
     - The clock gating re-arms only while CLK is low and the loop is idle: the replica bitline
       sensed restored and the control's idle (done, the write timer and sae low), brought into the
       always-on side as ``idle``. READY's set waits for the same. done is reset while precharge is
       on. The amplifier's latch nodes are precharged to the rail from sae falling until the next
       access.
     - Bench ``cycle`` on murrep_critical, rows ``cycle_min`` (every access right at the stated
       minimum period) and ``cycle_whole`` (at two thirds of it, every edge whole or ignored) at
       ss_cold, sf_cold and ff_hot; planted fault ``interlock_without_idle``; ``make cycle_sweep``,
       ``clock_width_sweep`` and ``window_sweep`` recorded in doc/sweeps/.
   * - W4
     - serious
     - The self-test's 84 flip-flops on the always-on supply make 3.16 uA in sleep with the macro.
     - Taken by the self-test's next work (its engine on a supply that is off in sleep).
     - Not built yet; the sleep bench prints the flip-flops' share.
   * - W5
     - minor
     - precharge_clearance was judged on nominal devices only.
     - A second row, ``precharge_clearance_samples``, holds the figure in the read bench's 30
       samples at every corner, sharing the split rows' runs; the nominal row stays at every
       corner. (``samples = 30`` on the row alone had narrowed it to tt.)
     - precharge_clearance at five corners and precharge_clearance_samples over the 150 read
       samples.
   * - W6
     - minor
     - The write-pulse bench carried a stale replica word line load (4.96 um against 2.51 um).
     - benches/write_pulse.sp is typed out by scripts/gen_write_pulse.py with the replica row
       load of scripts/gen_tops.py.
     - write_pulse and write_release at sf_cold and ss_cold, 30 samples, before and after
       (doc/runs/write_pulse_fixture.txt); a pytest test holds the fixture to the top's.
   * - W7
     - minor
     - The wake bench's first read could not show half its bits, no edge came during the ramp, and
       ready_race ran at tt only.
     - The wake bench reads word 15 and then word 14, its inverse, after the first wake, and runs a
       free-running 50 MHz clock through the second wake's ramp; ready_race is a make target at
       ss_cold and ff_hot too.
     - wake and wake_retention at every corner; doc/sweeps/ready_race_ss_cold_ff_hot.txt.
   * - W8
     - minor
     - The sleep control leaked 177 nA at ff_hot.
     - Every NMOS that is off in sleep sits in a stack; PMOS that switch at wake or on an access
       are 0.15 um long and 1.17 times as wide, and those that only hold a node 0.15 by 0.5 um; the
       replica bitline's sensor is footed by grant_n. The header keeps its width (X5).
     - Sleep bench at ff_hot, current by block; wake at ss_cold for the cost. The figures are in
       the README from the final CI run.
   * - W9
     - minor
     - Power-up was run only with every latch leaning the harmless way.
     - The five latches are skewed to power up asleep (grant set, the restore latch, act and armed
       clear): weak holding pull-ups on ready_q and act_q, long pull-ups on grant_n, strong feedback
       pull-downs on armed and ready_qn. No power-on reset draws current.
     - powerup at ss_cold and ff_hot, starting with act_q, armed and the gating latch set with CLK
       high and the restore latch set with the grant clear. While designing, the sleep control alone
       with SLEEP high at five corners, three ramps and both CLK levels, and 20 samples at ss_cold
       and ff_hot (decks outside signoff).
   * - W10
     - minor
     - The word line stayed on 270 to 400 ps after sae.
     - A reset on the decoder's high predecode from finish, through a foot on each NAND and a
       1.5 um pull-up. A goal, not met: see doc/design_notes.md for the attempts.
     - Read bench, word line after sae and the low bitline at the word line's fall, every corner.
   * - W11
     - minor
     - Size reasons stale or missing in the control and the sleep control.
     - Reasons beside each device, from the numbers.
     - Reading of cells/control.sp and cells/sleep_control.sp.
   * - W12
     - minor
     - Model details (t_d mismatch, shared draws, copied loads, untested interpolation).
     - Taken by the write-assist variant's work on the model.
     - Not built yet.
   * - W13
     - minor
     - CPU budgets in seconds do not carry between machines and the base left no room.
     - Budgets in CPU seconds of the machine that lands the work, named with its CI run; new rows
       share runs (the wake bench's extra read and running clock, one power-up run a corner, one
       cycle bench for both rows). Not met in full: the CI took 151.2 CPU minutes on this machine,
       against 132.8 for its predecessor on the review's machine, whose speed this one matches,
       so about 18 more rather than 40 fewer.
     - The CPU table in the README from the final CI run of 4a7f2ee.
   * - X1
     - serious
     - finished waiting for sae low would deadlock every read.
     - The interlock sits at the next access's start; finished, act and sae keep their order.
     - cycle_min and cycle_whole; every read row.
   * - X2
     - serious
     - An equaliser between the amplifier's latch nodes would pull the winning node to mid-supply
       with the output latch open.
     - Each latch node has its own two-PMOS restore to vvdd, gated by sae and pre_n, so it
       conducts only from sae falling until the next access releases precharge.
     - sense_latch_margin over its samples; cycle_min and cycle_whole; the sense bench prints
       the restore time.
   * - X3
     - serious
     - The self-test's engine powered off with the macro would lose its retention element.
     - Taken by the self-test's next work.
     - Not built yet.
   * - X4
     - serious
     - A cut to two thirds of the base's CPU was not supported by the savings at hand.
     - Every new run costed before it landed; the sweeps are make targets outside CI. A
       trapezoidal integration of the macro pilot saved 10% but moved its supply current by 1.8%
       and was not adopted. About 49 CPU minutes are left under the 200 on this machine.
     - The CPU table in the README from the final CI run of 4a7f2ee.
   * - X5
     - minor
     - The header's drop was measured on a read alone.
     - The header keeps its width; the wake bench prints its drop on the write after wake too.
     - wake bench, header_drop_pct and header_drop_write_pct at every corner.
   * - X6
     - minor
     - done pulled low by precharge no longer proves the replica bitline restored.
     - The interlock and READY take the restore from the replica bitline's own sensor (rbl_ok).
       The reset's drain on done is in every read bench, so t_d carries it.
     - cycle rows at ss_cold and sf_cold; split and model_sae_time.
   * - X7
     - minor
     - A clamp on the word line cannot pull against its driver, and a faster fall eats the write
       pulse's margin.
     - The reset acts on the driver's input. The write timer kept its size, since write_pulse
       stayed far above its 100 ps.
     - write_pulse and write_release at sf_cold and ss_cold, 30 samples; precharge_clearance.
