# epicol crossings of the operating ranges

## 1 Method

The five corners of the specification pair slow devices with the low supplies and high resistance and capacitance, and fast devices with the high supplies and low resistance and capacitance. The shortest testbench of each block was run once more at the crossings that the ranges also allow (3.0 to 3.6 V on vdda, 1.62 to 1.98 V on vddl, -20 to 85 C):

| Crossing | Devices, temperature | vdda, vddl | Res and cap | How it is run |
|---|---|---|---|---|
| ss_cold_vdda_3.6 | ss, -20 C | 3.6 V, 1.62 V | high | `signoff sim ... --corner ss_cold --at vdd=3.6` |
| ff_hot_vdda_3.0 | ff, 85 C | 3.0 V, 1.98 V | low | `signoff sim ... --corner ff_hot --at vdd=3.0` |
| ss_cold_rc_low, ss_hot_rc_low | ss, -20 and 85 C | 3.0 V, 1.62 V | low | corner deck rerun with the low rescap files |
| ff_cold_rc_high, ff_hot_rc_high | ff, -20 and 85 C | 3.6 V, 1.98 V | high | corner deck rerun with the high rescap files |

signoff selects resistance and capacitance with the corner only, so the last two rows take the nearest honest way. scripts/crossings.sh runs `signoff sim` at the corner, copies the deck that signoff wrote, changes only its two rescap includes to the opposite files of the kit, runs it again in ngspice and then runs the testbench's own post script on it. Device models, temperature, supplies and netlists stay those of the corner. signoff judges the first two crossings against the rows; the figures of the last two are compared with the same limits in the tables below.

The testbenches are sink_dc (sink), ota_open (OTA), gain (switches and array, in the column), clock_driver and buffer_tran (buffer). Every figure below comes from `make crossings` on commit 5893d59, and a second `make crossings` on a fresh clone of commit df792db gave the same figures. In both the circuits were the same, with the OTA, the switches and the array extracted from their layout and the sink, buffer and clock driver simulated from their schematics.

## 2 Results

The sink and the buffer hold their budgets at every crossing, as the table shows.

| Crossing | sink_floor (V, at most 0.5) | sink_filter (kHz, at most 100) | buffer_tau (ns, at most 10) |
|---|---|---|---|
| ss_cold_vdda_3.6 | 0.340 | 25.96 | 6.24 |
| ff_hot_vdda_3.0 | 0.410 | 17.69 | 7.85 |
| ss_cold_rc_low | 0.339 | 13.64 | 6.45 |
| ss_hot_rc_low | 0.427 | 10.91 | 8.00 |
| ff_cold_rc_high | 0.325 | 40.76 | 6.05 |
| ff_hot_rc_high | 0.411 | 27.70 | 7.43 |

The OTA and the switch and array path are given next. ota_gain is the worst of the three output levels.

| Crossing | ota_gain (dB, at least 72) | ota_gbw (MHz, at least 25) | gain error (%, at most 1.5) | early_lead (ns, at least 10) |
|---|---|---|---|---|
| ss_cold_vdda_3.6 | 88.80 | 40.70 | 0.229 | 29.28 |
| ff_hot_vdda_3.0 | 79.04 | 28.84 | 0.338 | 33.97 |
| ss_cold_rc_low | 85.09 | 37.85 | 0.247 | 40.58 |
| ss_hot_rc_low | 80.03 | 26.81 | 0.271 | 52.92 |
| ff_cold_rc_high | 86.07 | 41.79 | 0.291 | 19.28 |
| ff_hot_rc_high | 76.12 | 30.72 | 0.306 | 26.83 |

The clock driver is given last. rest_ua and rest_wrong come from its third driver, powered up with vddl at 0.

| Crossing | phase overlap (ns) | decode errors | flip margin (at least 1.5) | rest_ua (at most 1) | rest_wrong |
|---|---|---|---|---|---|
| ss_cold_vdda_3.6 | 0 | 0 | 1.657 | 0.0012 | 0 |
| ff_hot_vdda_3.0 | 0 | 0 | 2.663 | 0.0082 | 0 |
| ss_cold_rc_low | 0 | 0 | 1.675 | 0.0009 | 0 |
| ss_hot_rc_low | 0 | 0 | 1.966 | 0.0037 | 0 |
| ff_cold_rc_high | 0 | 0 | 2.220 | 0.0026 | 0 |
| ff_hot_rc_high | 0 | 0 | 2.571 | 0.0098 | 0 |

Every row is met at every crossing in this run.

## 3 Cases that failed and were mended

The first drawn OTA, extracted, missed ota_gbw at the crossings: 22.99 MHz at ff_hot_vdda_3.0, 21.5 MHz at ss_hot_rc_low and 24.2 MHz at ff_hot_rc_high (scripts/crossings.sh on commit 978e75c), and also at the corners ss_hot and ff_hot. The OTA's branch currents were raised (doc/failures/ota-gbw-extracted.md), and the ff_hot_vdda_3.0 case stays in CI as the row ota_gbw_crossing. The level shifter flip margin at ss_cold_vdda_3.6 was mended in the first landing and is the row flip_margin_crossing.
