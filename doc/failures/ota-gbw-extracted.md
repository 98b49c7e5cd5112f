# OTA unity-gain frequency on the extracted layout

All figures in this note come from the netlist that Magic extracts from the drawn OTA (parasitics "c"), unless they are marked as schematic. The open-loop figures are from the ota_open testbench of signoff/epicol.toml, which loads the OTA with 0.3 pF, and the margins are from the ota_loop testbench of signoff/epicol_ota.toml.

## 1 Observation

Once the column simulated the extracted OTA, the ota_gbw row (at least 25 MHz at every corner) was missed at two corners, although the schematic had passed with 25.52 MHz at ss_hot. The table below gives the unity-gain frequency of that layout.

| Corner | GBW (MHz) |
|---|---|
| tt | 27.19 |
| ss_cold | 29.98 |
| ss_hot | 21.87 |
| ff_cold | 31.83 |
| ff_hot | 23.52 |
| ff_hot, vdda 3.0 V | 22.99 |

The passive crossings moved it little, because the only passive in the OTA is the 80 fF boost capacitor. Copies of the ss_hot and ff_hot decks with the opposite res and cap models gave 21.85 MHz (ss_hot, low) and 23.55 MHz (ff_hot, high).

## 2 Cause

At ss_hot each input device carried 4.2 uA a side at a gm/Id of 15.6, so the pair gave 66 uS a side into about 0.35 pF, which alone would give 30 MHz. The schematic, with 25.52 MHz, had only 2% of margin there. The extraction adds 22 fF on out, 32 fF on the mirror node, 52 fF on fold_l and 45 fF on fold_r. Each of these lowers the crossing, because the mirror pole (two W=6 L=2 halves a side with 28 uS on about 107 fF, near 42 MHz) and the two fold poles lie within a few octaves of it. Removing the wiring capacitance from a copy of the extracted netlist gave back 25.3 MHz at ss_hot. Removing only the wiring on out, on the mirror or on the folds gave 23.1, 23.0 and 22.4 MHz. At ss_hot the sinks also sit at the edge of triode (0.25 V across them against a Vdsat of 0.25 V), so about an eighth of the signal current is lost in them at the crossing, where the boost loop no longer helps.

## 3 Fix

The current of the input pair and of the folded branches was raised by a quarter, so that the fold poles rise with the crossing. The tail has 10 units of MB2 instead of 8, and each side has 10 sink units instead of 8, so each cascode branch carries a quarter more current. The top sources keep 24 um^2 a side but are drawn as two W=12 L=1 halves instead of two W=6 L=2 halves. Their higher gm/Id lifts the mirror pole above the new crossing. The cascode bias, the boost amplifier and Cload are unchanged, so the sinks still sit at the edge of triode at ss_hot. The sink rows keep their interdigitation. The upper row is the lower one with the sides swapped, so both sides share one centroid in x and in y. The tail row is five units either side of MB2, and the input cross-quad is unchanged.

The extracted fold wiring grew to 55 fF (fold_l) and 48 fF (fold_r). The area grew from 18,370 to 20,670 um^2.

## 4 Results

The table below gives the figures of the new layout at each corner, with those of the old one in parentheses. The margin is that of the gain-1 hold.

| Corner | GBW (MHz) | Worst A0 (dB) | Margin (deg) | OTA supply (uA) |
|---|---|---|---|---|
| tt | 34.56 (27.19) | 84.35 (87.99) | 63.79 (62.00) | 21.93 (18.23) |
| ss_cold | 38.13 (29.98) | 84.69 (89.62) | 64.53 (62.29) | 21.15 (17.59) |
| ss_hot | 27.27 (21.87) | 79.78 (81.65) | 64.75 (63.13) | 20.19 (16.79) |
| ff_cold | 40.95 (31.83) | 86.92 (90.31) | 63.64 (61.48) | 23.54 (19.73) |
| ff_hot | 29.85 (23.52) | 77.16 (78.34) | 64.46 (63.37) | 22.38 (18.61) |
| ff_hot, vdda 3.0 V | 28.84 (22.99) | 79.04 (81.65) | 62.76 (61.40) | 21.16 (17.57) |

The copies with the opposite res and cap models gave 27.23 MHz (ss_hot, low) and 29.90 MHz (ff_hot, high). `signoff run signoff/epicol_ota.toml` ends in SIGNOFF PASS with the worst margin of 63.64 degrees at ff_cold.

The column runs below were made once with the new OTA. The switches and the array were extracted from their layouts as they stood at the time of the run.

| Bench | Corner | Figure | Limit |
|---|---|---|---|
| stability | ff_cold | 78.42 deg | at least 60 |
| startup | ss_hot | 1.49 us | at most 10 |
| current | tt | 41.66 uA | at most 60 |
| gain | tt | 0.313 % | at most 1.5 |
| settling | ff_cold | 0.061 % | at most 0.1 |
| offset | ss_hot | 0.415 mV (sigma of 30) | at most 1 |

The noise row could not be read in the column at the time, because its summing script finds the substrate resistor of the extracted array in no group. A copy of the ff_hot noise deck without that resistor gave 175 uV rms with the new OTA and 171 uV rms with the old one, against a limit of 220 uV rms.
