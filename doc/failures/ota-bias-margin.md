# OTA: settling with both bias currents 20% low

Unless marked otherwise, the figures in this note come from `signoff sim signoff/epicol.toml` runs with the OTA, the switches and the array extracted from their layouts (parasitics "c") and the sink, buffer and clock driver from their schematics. bench_current is the deck parameter of bench/fixture.spice that sets isink and ibias together, in uA.

## 1 Observation

With isink and ibias both at 0.8 uA the settling row was missed at ss_hot. The gain and function rows held, and at 1.2 uA and at ff_cold every row held. The table below gives the settling error (largest error at out from 1 to 2 us after phi2 rises) of the OTA with 10 tail units and 10 sink units a side.

| Corner | bench_current 0.8 | 1.0 | 1.2 |
|---|---|---|---|
| ss_hot | 0.121 % | 0.043 % | 0.015 % |
| ff_cold | 0.066 % | | 0.067 % |

Each figure is from `signoff sim signoff/epicol.toml settling --corner CORNER --at bench_current=VALUE`. The OTA's unity-gain frequency at ss_hot with 0.3 pF was 27.27 MHz at 1 uA (`ota_open --corner ss_hot`) and 23.48 MHz at 0.8 uA, the latter from a copy of bench/ota_open.spice whose ibias source follows bench_current. The tt supply current was 41.66 uA at 1 uA and 49.26 uA at 1.2 uA (`current --corner tt --at bench_current=1.2`).

## 2 Cause

At ss_hot the step settles as one exponential with a time constant near 145 ns, so the error at 1 us moves by a factor of about 2.8 for each 20% of bias current. In a copy of the settling deck with the two sources set apart, ibias at 0.8 uA with isink at 1.0 uA gave 0.105 %, and isink at 0.8 uA with ibias at 1.0 uA gave 0.054 %, so the OTA's bias sets most of the error. Every OTA current is a mirror of ibias, and the input pair runs near weak inversion, so its gm and the unity-gain frequency fall with ibias almost in proportion. The extraction costs a further share: with the OTA alone simulated from its schematic, the same case gave 0.087 %, and with every leaf from its schematic 0.036 %.

## 3 Fix

The tail has 12 units of MB2 instead of 10, and each side has 12 sink units instead of 10. The pair then has at 0.8 uA the gm it had at 1 uA, each branch carries a fifth more current so that the fold and mirror poles rise with the crossing, and the sinks still carry the whole tail, so no branch is starved in a full slew. The OTA draws about 4 uA more at tt.

Two cheaper variants were run in a scratch copy of the project with the OTA from its schematic and the switches and array extracted. Both reached the same settling error at ss_hot with 0.8 uA (0.039 % and 0.038 %, against 0.038 % for the fix) but cost hold margin in bench/ota_loop.spice at ff_cold, where the schematic OTA gave 67.82 degrees before the change and 67.13 degrees with the fix. A tail of 12 units with 11 sinks a side (about 2 uA more) gave 65.15 degrees, and with 10 sinks a side (no more current) 62.18 degrees. The extraction took about 4 degrees off the old OTA there, so neither would have kept a margin over 60 degrees on the drawn OTA, and both starve a branch when the pair is fully switched.

The layout keeps its plan. The tail row has six units either side of MB2, and each sink row six units a side about its reference copy, the upper row the lower one with the sides swapped. The area grew from 20,673 to 22,787 um^2.

## 4 Results

The table below gives the rows of the case after the fix. Each figure is from `signoff sim signoff/epicol.toml BENCH --corner CORNER --at bench_current=VALUE`.

| Bench | Corner | bench_current 0.8 | 1.0 | 1.2 |
|---|---|---|---|---|
| settling | ss_hot | 0.0626 % | 0.0203 % | 0.0138 % |
| settling | ff_cold | 0.0676 % | 0.0676 % | 0.0672 % |
| gain | ss_hot | 0.273 % | 0.281 % | 0.287 % |
| gain | ff_cold | 0.291 % | 0.295 % | 0.299 % |
| ramp (steps read) | ss_hot | 9 | 9 | 9 |
| ramp (steps read) | ff_cold | 9 | 9 | 9 |

The error at ff_cold does not move with the bias current, and was 0.066 to 0.067 % before the change too. The OTA's unity-gain frequency at ss_hot is now 30.95 MHz at 1 uA and 26.88 MHz at 0.8 uA (the same copy of ota_open as above). The tt supply current is 45.33 uA at 1 uA and 53.57 uA at 1.2 uA.

The other rows that the OTA enters were run once on the new OTA, at each corner named. The table below gives the worst corner, with the figure of the old OTA in the same state of the project in parentheses.

| Row | Command | Worst | Corner |
|---|---|---|---|
| ota_gain | `ota_open --corner C`, five corners | 76.88 dB | ff_hot |
| ota_gbw | `ota_open --corner C`, five corners | 30.95 MHz (27.27) | ss_hot |
| ota_gbw_crossing | `ota_open --corner ff_hot --at vdd=3.0` | 33.02 MHz | ff_hot, 3.0 V |
| stability | `stability --corner C`, five corners | 69.28 deg (70.10) | tt |
| startup | `startup --corner C`, five corners | 1.56 us (1.49) | ss_hot |
| noise | `noise --corner ff_hot` | 185.0 uV rms (183.9) | ff_hot |
| buffer_tau | `buffer_tran --corner C`, five corners | 8.02 ns | ss_hot |
| offset | `offset --corner tt --samples 30 --seed 1` | 0.466 mV (0.467) | tt |
| function_tt | `modes --corner tt` | 27 steps | tt |
| function, inl | `ramp --corner C --at bench_current=1`, five corners | 9 steps, 0.0040 % | ff_hot |
| settling | `settling --corner C --at bench_current=1`, five corners | 0.0676 % | ff_cold |
| gain | `gain --corner C --at bench_current=1`, five corners | 0.315 % | ff_hot |

`signoff run signoff/epicol_ota.toml` ended in SIGNOFF PASS, with DRC, LVS and extraction clean and a gain-1 hold margin from 62.76 degrees (ff_cold) to 63.97 degrees (ss_hot), against 63.64 to 64.75 degrees for the old layout. The model bench at ss_hot (`model --corner ss_hot`) gave 0.364 mV. With 0.8 uA the settling error at the corners that carry no row is 0.041 % (tt), 0.029 % (ss_cold) and 0.050 % (ff_hot). The psrr bench, the model bench at the other corners, and the noise and offset benches at the other corners were not run on the new OTA.
