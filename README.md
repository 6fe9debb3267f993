# murrep

murrep is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2 for the always-on domain of a
power-management chip. The sequencer keeps its trim codes, fault logs and rail settings in it, and
the chip sleeps most of its life, so the figure that matters most is the time from leaving sleep
to the first correct read. The sense enable is timed by a replica bitline rather than a delay
chain, so the bitline split at sense time tracks process, supply, temperature and local mismatch.
In sleep a PMOS header switches off the periphery while the array stays on the supply.

Every device is sg13_lv MOS, for 1.08 to 1.32 V and -40 to 85 C. The blocks are SPICE
subcircuits in `cells/`, one block a file, and are simulated on transistors in ngspice.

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
   D[15:0] -> 16 x [write_driver] -> bl, blb             4 on rwl, rbl -> detector -> done
   sense_amp -> 16 x [output_latch] -> isolation on VDD -> Q[15:0]
```

## How it works

A rising CLK edge with CE high starts an access. The gating latch on VDD samples CE and READY
while CLK is low, and a mutual-exclusion element decides between that edge and SLEEP, so an edge
either gives a whole access or none. The access state `act` lives on VDD and is set once per edge.
The control on VVDD closes the input latches, releases precharge and raises `wl_en`. The
addressed word line and the replica word line rise through matched paths (a NAND gated by
`wl_en` and the same NOR driver). Four replica cells, each the bitline half of a bitcell with its
storage node tied low, discharge the replica bitline. When it crosses the detector threshold,
`done` rises, `act` is reset, the word lines fall and precharge returns. On a read, `done` also
raises `sae` through two gates, the sense amplifiers latch, and the output latches take their
result while `sae` is high. A write pulls one bitline of each pair low during the same self-timed
pulse, and Q does not change.

SLEEP high is granted once no access is active. READY falls, Q is isolated low, every word line
is clamped, the header turns off and only then does an NMOS clamp pull VVDD to VSS. SLEEP low
releases the clamp, turns on the small header stage and then the large one. READY rises on VDD
only after VVDD and the replica bitline are both sensed high, plus four gate delays for the rest of
the bitline restore. The clamps and the Q isolation are released with READY.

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

Timing rules for the user:

- A, WE and D pass through latches that are transparent while the macro is idle and close about
  0.5 ns (tt) to 1 ns (ss_cold) after the CLK edge, so they must be stable from 0.5 ns before the
  edge to 1.5 ns after it. These windows come from the access waveforms and are not yet swept.
- The first CLK edge after wake must come at least 0.5 ns after READY rises. An earlier edge is
  ignored as a whole.
- Read data is valid from the access time after the edge until the sleep grant. Q is forced
  low at the grant, so SLEEP must stay low until the read data has been captured.
- An edge that comes after SLEEP has been granted, or while READY is low, is ignored.

## Results

RESULTS_TABLE

## Using it

The macro needs ngspice (45 or later), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`,
Python 3 with pytest, make, and `signoff`, the project's sign-off tool, which runs the benches at
every corner and holds each figure to the specification. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items in `signoff/pending`.

The main job, the macro bench at the typical corner:

    make macro

The tests and the whole sign-off, as CI runs them:

    make check

`make netlists` types out the generated netlists and benches again: `cells/row_decoder.sp` by
`scripts/gen_row_decoder.py`, `cells/murrep.sp` and `cells/murrep_critical.sp` by
`scripts/gen_tops.py`, and the macro benches by `scripts/gen_benches.py`. The other blocks in
`cells/` and the benches `read`, `snm`, `write`, `drv`, `sense`, `decoder` and `header` are written
by hand.

## Benches

BENCH_TABLE

## Open items

Every row of the specification that is not met yet, and every part that is not built yet, stands
in `signoff/pending` with its reason, and CI prints it. Design failures met on the way are in
`doc/design_notes.md`, and the review of the plan in `doc/design_review.rst`.
