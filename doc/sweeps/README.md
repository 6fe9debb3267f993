# Recorded sweeps

`make sweeps` runs the sweeps that are too long for CI and writes what `signoff sim` printed into
this folder, failures included. The files here come from one such run on the benches as committed
with them.

| File | Bench | Corner | Swept | Result |
|---|---|---|---|---|
| sleep_race_tt.txt | sleep_race | tt | SLEEP from 1 ns before to 3 ns after the CLK of a write of word 15 | 0 bit errors at all 10 points |
| sleep_short_tt.txt | sleep_short | tt | SLEEP pulse ending 0 to 3 ns after the grant | 0 bit errors at all 7 points |

In the first sweep the write either completes whole or is ignored whole. Its printed lines are cut
short in the file above, so the winner is not shown there. An earlier run of the same sweep, made
while the benches still had a decoupling capacitor on vdd, printed outcome_new: at tt SLEEP won up
to an offset of 0.07 ns and the edge from 0.1 ns.
