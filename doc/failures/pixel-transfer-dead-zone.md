# Pixel model: dead zone and lag of the transfer

All figures in this note are from schematic simulations in ngspice, the runs that its sections describe; no layout was drawn or extracted.

## 1 Observation

The 9-step ramp at gain 8 through the whole column at tt had an INL of 1.33%. Its first charged row stepped the column by about 11 mV more than the dark row before it for 15.6 mV of charge, and the next rows by 16 to 25 mV more each. pixel_row was extended with the sequencer row timing and run with the previous pixel model. A row of one 15.6 mV unit stepped the column by 7.9 mV at tt and by 2.9 to 8.2 mV at the other corners, and the dark row after a 1.0 V row still stepped by 24 to 34 mV.

## 2 Cause

TX was a kit MOSFET with pd as its source. The model treats a source as a contact with an unlimited supply of electrons, so pd never empties the way a pinned diode does. Between rows pd sat just under the TX barrier. Charge pulled from pd during the transfer was replaced from fd only by subthreshold conduction, and at tx fall pd was still short of the barrier by a voltage that grows with the logarithm of the charge. The charge held on the TX gate and junction at pd stayed behind. It was most of a small charge and a smaller part of a large one, and it came out over the following rows.

The column rose by 14 and 8 mV in the two dark rows of the ramp, for a reason outside the pixel. The sequencer keeps sel low in the operating point, so the column starts at 0 V. When sel first rises, the column jumps to 2.4 V, the sink's filtered mirror gate is kicked up by 65 mV, and it settles over about 35 us. With the new model below and sel held high from the operating point, the column falls by 0.4 mV in each of ten dark rows, and with sel from the sequencer it rises by 15, 8.5, 4.7, 2.5 and 1.2 mV in the first five. The same first rise bootstraps fd about 0.26 V above its soft-reset level, which the soft reset cannot remove.

## 3 Fix

pd is now a pinned well (10 fF to vss, at 1.2 V when empty). A behavioural transfer draws the charge from fd into the well while the well holds charge and tx is above 2 V, so fd receives exactly the charge pulled from pd. The TX gate couples to fd through its 0.124 fF overlap, which returns when tx falls. col_fc_per_v moved from 8.2 to 7.85 fC/V.

The pixel_row results for the two models are listed below. dark_mv and lag_mv are reset minus signal, and unit_error_pct compares the unit step with the 0.5 V conversion of the same corner.

| Corner | unit_error_pct, before | unit_error_pct, after | lag_mv, before | lag_mv, after | dark_mv, after |
|---|---|---|---|---|---|
| tt | -49.6 | 1.1 | 29.5 | 0.30 | 0.27 |
| ss_cold | -39.0 | 0.4 | 24.3 | 0.11 | 0.10 |
| ss_hot | -37.3 | 2.3 | 27.7 | 0.45 | 0.45 |
| ff_cold | -84.5 | 0.4 | 30.4 | 0.20 | 0.15 |
| ff_hot | -71.6 | 2.9 | 33.8 | 0.81 | 0.77 |

With the new model the ramp at tt has an INL of 0.078%, although its first two dark rows still rise by 15 and 8.5 mV while the sink settles.
