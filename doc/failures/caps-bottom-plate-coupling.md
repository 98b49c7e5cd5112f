# Capacitor array: coupling between bottom-plate tracks

All figures in this note are from the netlist that Magic extracts from the drawn array (parasitics "c"), either in the caps testbench of signoff/epicol_sc_caps.toml or in the gain testbench of signoff/epicol.toml with the extracted OTA. The column runs named below as having schematic switches used a copy of signoff/epicol.toml without the sc_switches layout key.

## 1 Observation

The first DRC- and LVS-clean array passed its own row at 0.22%, but in the column at tt the gain bench read a gain-8 error of 18.3% against the 1.5% limit. The schematic array gives 0.05% in the same bench. The extraction of that layout gave the following couplings between nets that should only meet through the units.

| Nets | Coupling (fF) |
|---|---|
| cin, ota_out | 32 |
| c2c, c2d | 31 |
| c2b, ota_out | 27 |
| c2d, sum | 26 |
| c2c, sum | 14 |
| cin and each of c2b, c2c, c2d | 9 to 12 |

## 2 Cause

The bottom-plate tracks were metal2 lines of 0.4 um at 0.3 um spacing under every row, so each track ran beside two others and under the metal3 bottom plates of every unit in the row. In the amplifier the sections that a gain does not select have their bottom plates on sum. At gain 8 the c2b, c2c and c2d couplings to ota_out therefore add to the feedback capacitance, which became 125 + 7 + 27 + 3.4 + 3.5 fF, and their couplings to cin add to C1.

The caps testbench missed this because it drove one group at a time with every other group held at a fixed level. None of the couplings between groups then reaches sum, and the state that the column puts the sections in was never measured.

## 3 Fix

The testbench now sets up each gain as the column does. The selected sections are tied to ota_out and the others to sum, each through 1 kOhm, and sum is held at vref. C2 is the charge into sum per volt on ota_out and C1 the charge per volt on cin, and the row takes the worst of the three ratio errors. On the first layout it reads 18.28% at gain 8 and 5.87% at gain 4, the same as the column.

The layout was changed in three ways, with the plan and every unit's routing kept alike:

- The tracks are metal1 under a vssa plane in metal2 that covers the whole array. Each unit reaches its own track through a metal2 island in a hole of the plane beside its capm.
- Every signal track lies between two vssa tracks, and every metal3 spine between two vssa spines.
- A vssa grid in metal3 and metal4 runs in the gaps between units. The gap grew from 1.2 to 2.9 um so that every bottom plate keeps 1.25 um from the grid (capm.2b). The sum straps now run from the middle of one dummy column to the middle of the other.

The area grew from 5527 to 7285 um2. The bottom plates now load vssa with 100 to 180 fF for each net, which costs no accuracy.

## 4 Result

After the fix, no coupling between two bottom-plate nets exceeds 0.013 fF. Every section carries 6.33 to 6.38 fF per unit from sum other than through its own units, which cancels in the ratio. At gain 8 the feedback sees 0.04 fF more than that per-unit share.

The table below gives the runs on the final layout.

| Run | Corner | Error (%) |
|---|---|---|
| caps testbench, worst of gains 8, 4 and 1 | tt | 0.033 |
| column gain, schematic switches | tt | 0.083 |
| column gain, schematic switches | ff_hot | 0.095 |
