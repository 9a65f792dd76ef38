# Rufion out-of-band blockers

A tone outside the passband that reaches the input together with the pilot, such as the low-frequency content of the link that the monitor signal carries, can compress or lift the pilot at the output. The table gives the largest tone, in mVpp at the source, that moves the pilot's output amplitude by 1 dB either way. Use it to judge how much out-of-band content you can let reach the input.

| Corner | Trim code | fc (MHz) | Pilot out (mVpp) | 200 kHz (mVpp) | 1 MHz (mVpp) | 20 MHz (mVpp) |
|---|---|---|---|---|---|---|
| tt | 4 | 4.725 | 42.52 | 361.9 | 353.4 | 314.8 |
| ss_cold | 6 | 4.992 | 43.79 | 269.2 | 256 | 244.2 |

The next table gives the pilot's shift in dB with a tone of 1600 mVpp, where a negative shift is compression. The shift need not grow steadily with the tone, so this table only shows how far past the limit the pilot goes.

| Corner | 200 kHz (dB) | 1 MHz (dB) | 20 MHz (dB) |
|---|---|---|---|
| tt | -15.5 | -21.6 | -19.4 |
| ss_cold | -18.4 | -4.42 | -22.2 |

## Method

The bench first runs the trim search of the filter benches and an AC sweep to find fc at the corner. Every transient then drives the whole IP through 1 kohm into a 2 pF load with a 50 mVpp pilot and at most one tone, both centred at half the supply. The pilot is placed at fc rounded to 100 kHz, so that its amplitude can be read by a DFT over a window of 10 us that holds whole periods of every tone, harmonic and intermodulation product. Each run settles for 10 us, and its last two windows must agree within 0.1 dB. The reference is the same run without a tone. For each tone frequency the bench bisects the tone amplitude in log steps between 10 and 1600 mVpp, 7 times, and interpolates the log of the shift across the last bracket, which spans 4 %.

The figures come from transistors, extracted VDTAs and mirror bank, the rest schematic. Only the corners in the table were run.

| Run | |
|---|---|
| command | `make blockers` |
| configuration | records/rufion_blockers.toml |
| each corner | `signoff sim -j 1 --samples 0 records/rufion_blockers.toml blockers --corner CORNER --out build/blockers/CORNER` |
| commit | 7931dcb |
