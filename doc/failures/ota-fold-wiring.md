# OTA layout: fold-node wiring in the gain-1 hold

All figures in this note are from the ota_loop testbench of signoff/epicol_ota.toml on the netlist that Magic extracts from the drawn OTA (parasitics "c"), with the array, switches and buffer as schematics. The schematic OTA in the same testbench reads 65.4 degrees at ff_cold.

## 1 Observation

The first DRC- and LVS-clean layout of mag/ota.tcl missed the 60 degree phase margin of the gain-1 hold. The table below gives the two corners that were run on it.

| Corner | Phase margin (deg) | Unity gain (MHz) |
|---|---|---|
| tt | 57.28 | 16.13 |
| ff_cold | 56.78 | 19.96 |

## 2 Cause

The extraction put about 75 fF of wiring on fold_r and 71 fF on fold_l, with 23 fF between the two. In that layout the m3 spines were 1 um apart in an order that placed fold_l, fold_r and mirror side by side, the fold spines ran the whole height of the block because the boost pair (whose gates are fold_l and fold_r) sat in the top PMOS row, and every track was 0.4 um wide. The fold nodes set the non-dominant pole of the folded cascode, and fold_r, the source of the boosted output cascode, is the most sensitive node of the loop.

## 3 Fix

The floor plan was rearranged without any change to the circuit. The fold spines are the nearest to the rows, with a supply spine between each pair of signal spines at a 1.5 um pitch. Tracks are ordered in the same way under each row, so fold_l and fold_r are never neighbours, and tracks are 0.3 um wide at a 1.2 um pitch. The boost pair row sits at the bottom of the PMOS region next to the input pair, and the NMOS cascodes sit at the top of the NMOS region. The extraction then gives 45 fF on fold_r, 52 fF on fold_l and 5.5 fF between them, and the worst margin over the five corners is 61.48 degrees at ff_cold.
