# Crossings

The five sign-off corners pair slow devices with cold and low supply and fast devices with hot and
high supply. `make crossings` runs each block's shortest bench once at the crossings that the
specification's ranges also allow, from the configuration `crossings/murrep_crossings.toml`, which
lies outside `signoff/` so CI never runs it. Each file here starts with the command that wrote it
and ends with its exit code.

| Crossing | Process | Supply | Temperature | Resistor, capacitor |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| sf_hot | sf | 1.08 V | 85 C | typical |
| fs_cold | fs | 1.08 V | -40 C | typical |
| ss_cold_passive_best | ss | 1.08 V | -40 C | bcs |
| ff_hot_passive_worst | ff | 1.32 V | 85 C | wcs |

The bitcell DC benches run their 30 mismatch samples, so their rows are judged there too. The read
bench runs once on nominal devices (`--samples 0`), and sleep_short once with its two rows.

| File | Benches | Result |
|---|---|---|
| blocks.txt | snm, write, drv, sense, decoder, header | read SNM 131 mV at worst (ff_hot_low) and write margin 242 mV (sf_hot), mean minus three sigma; retention voltage 217 mV (sf_hot). The sense amplifier's outputs stay above 98% of the supply. The decoder selects every row and no other, with rwl within 4 ps of wl15. The header's IR drop is at most 2.8% (ff_hot_passive_worst) and its inrush at most 3.1 mA |
| read.txt | read | 0 read errors, split at sense enable 625 mV at the least (sf_hot), 271 mV of it at the detector threshold |
| sleep_short.txt | sleep_short | sleep_short and sleep_after_read met at all six, 0 errors |

No block stopped working or missed a row at a crossing. The first run of `make crossings` stalled
the sleep_short bench at ff_hot_low ("timestep too small" on vdd at 28.65 ns), which gave no
figure there. The bench now holds its largest step to 0.1 ns (doc/design_notes.md), and the records
here come from the run after that change. read.txt was run again alone, with the command that it
starts with, once the read bench also held its step to 0.1 ns, so every record matches the benches
as committed with it.
