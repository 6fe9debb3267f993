Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan,
working concrete cases through it by reading and arithmetic. A second review of the same plan
added the cases S1 to S5. Each finding is listed with its failing case, its severity, the fix and
the test or run that covers it. A test that is not built yet stands in ``signoff/pending`` under
the key given here.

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
       sample (split, read_correct). The model row is not built yet
       (``murrep:spec:model_split``).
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
     - sleep bench at ff_hot (retention_current). The forced-VVDD sweep is not built yet
       (``vvdd_sweep``).
   * - R6
     - serious
     - READY from a 95% rail detector let the first CLK start a read on unrestored bitlines.
     - READY is set on VDD only after VVDD and the replica bitline are both sensed high, plus
       four gate delays. The CLK gating latch takes READY only while CLK is low.
     - wake bench: the first CLK follows READY through three kit gates, at every corner. The
       sweep of that edge from READY - 1 ns to READY + 1 ns is not built yet
       (``ready_sweep``).
   * - R7
     - serious
     - SLEEP one flop delay after the CLK of a write clamped the wordlines mid-write.
     - A mutual-exclusion element on VDD decides between the gated clock edge and SLEEP. The
       access state lives on VDD, and the grant waits for it to clear. The replica wordline is
       never clamped during an access.
     - wake bench writes word 15 with SLEEP at CLK + 0.3 ns, then sleeps, wakes and reads it,
       at every corner. The sweep from CLK - 1 ns to CLK + 3 ns is not built yet
       (``sleep_sweep``).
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
     - Two-stage header, the large stage only after VVDD is sensed above about 0.75 of VDD.
     - wake bench prints the peak supply current and the lowest array supply during wake at
       every corner; header bench prints inrush and the VVDD 95% time.
   * - R12
     - minor
     - Budget arithmetic of the supply and retention currents.
     - Budgets restated.
     - supply_current and retention_current rows.
   * - R13
     - minor
     - Nothing locked makes the drawn column pass DRC and LVS.
     - The read_access row names the column. The drawn column is not built yet.
     - ``column_layout`` in the pending list.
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
       The sweep of that edge is not built yet (``ready_sweep``).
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
     - The bench case of a read followed by SLEEP is not built yet (``sleep_after_read``).
