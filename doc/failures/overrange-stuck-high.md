# Column: slow return after a stuck-high row

All figures in this note come from bench/overrange.spice and from single-run decks made from it, with the OTA, the switches and the array extracted and the sink, buffer and clock driver as schematics, at ss_cold and ff_hot.

## 1 Observation

With the column pulled to vdda - 0.3 V through 1 kOhm for the whole of row 1 (mode 3), the next row reads +1.32 mV (ss_cold) and +1.26 mV (ff_hot) at the input against the same row after a dark row, with the sink's mirror gate held by a bench capacitor (hold = 1). The error is the same with the first clamp of the switches, with the diode stack that replaced it, and with no clamp at all (1.22 to 1.32 mV).

## 2 Cause

The pull ends 50 ns before row 2 starts, and from then on only the sink pulls the column down. In phi1 S_in is closed, so the sink's 6 uA discharges the line (2 pF) and C1 (1 pF) from 3.3 V towards the reset level of 2.03 V at ff_hot, which takes about 0.65 us. The pixel reset of row 2 ends 0.5 us into the row, while the column still stands 202 mV (ff_hot) and 315 mV (ss_cold) above the reference run. The column then falls with the follower cut off, and its last approach to the reset level (time constant about 70 ns, 3 pF over the follower's gm) is still 1.2 mV short of the reference when S_rst opens at 1.0 us. CDS takes that shortfall as signal.

The decks below separate the causes at both corners. They were made with the first clamp in the switches. The floating diffusion of the bench pixel is held in reset from the start of row 1 and moves by only 0.2 mV between the two samples of row 2, so the bench pixel's own lag does not enter.

| Run, mode 3 against mode 0, hold = 1 | ss_cold (uV) | ff_hot (uV) |
|---|---|---|
| as the bench | 1323 | 1216 |
| sink cascode gate vc also held by 1 uF | 1334 | 1207 |
| pull ends 0.5 us earlier (3.45 us into row 1) | -1.5 | 10 |

The kick that the column gives the cascode gate vc (22 mV) is therefore not the cause. The single-run decks save every node, which moves the time steps, so their first line differs by up to 40 uV from the bench's figure for the same design.

## 3 Fix

No change in the switches or the OTA can fix it, because only the sink pulls the column down. A faster return needs more pull-down current in the sink while the column stands above its reset range at the start of phi1, or a later end of the pixel reset in the row timing. The overrange bench now prints the column's height above the reference run as the pixel reset of row 2 ends (col_release_mv), so a change to the sink can be judged by it.
