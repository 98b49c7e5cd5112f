# Capacitor array: coupling between bottom-plate tracks

All figures in this note are from the netlist that Magic extracts from the drawn array (parasitics "c"), either from `signoff extract signoff/epicol_sc_caps.toml`, in the caps testbench of signoff/epicol_sc_caps.toml, or in the column testbenches of signoff/epicol.toml with the extracted OTA. The column runs named below as having schematic switches used a copy of signoff/epicol.toml without the sc_switches layout key.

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

The area grew from 5527 to 7285 um2. The bottom plates now loaded vssa with 100 to 180 fF for each net. That costs no ratio accuracy, but section 5 shows what it cost in settling.

## 4 Result

After the fix, no coupling between two bottom-plate nets exceeds 0.013 fF. Every section carries 6.33 to 6.38 fF per unit from sum other than through its own units, which cancels in the ratio. At gain 8 the feedback sees 0.04 fF more than that per-unit share.

The table below gives the runs on that layout.

| Run | Corner | Error (%) |
|---|---|---|
| caps testbench, worst of gains 8, 4 and 1 | tt | 0.033 |
| column gain, schematic switches | tt | 0.083 |
| column gain, schematic switches | ff_hot | 0.095 |

## 5 Ground load of the shielded array

### 5.1 Observation

The shielded layout of section 3 left every bottom-plate net with a large capacitance to ground. The extraction gave the values in the table below, in fF.

| Net | To vssa | To substrate |
|---|---|---|
| c2b | 103 | 5.9 |
| c2c | 116 | 6.1 |
| c2d | 140 | 6.3 |
| cin | 176 | 5.8 |
| ota_out | 125 | 6.5 |
| sum | 56 | 12.6 |

In the column settling testbench with schematic switches, the error 1 us after the 1 V step at gain 8 read 0.397% at ss_hot and 0.105% at ff_hot against the 0.1% limit, with the OTA extraction of that time. Rerun with the present OTA extraction, the same layout reads 0.174% at ss_hot. The unity-gain frequency of the hold-1 loop fell from about 16 to 6 MHz in the stability testbench.

### 5.2 Cause

At gain 8 the switches tie c2b, c2c and c2d to sum, so their capacitance to ground lands on the OTA input together with that of sum. The 415 fF added there lowered the feedback factor and the loop bandwidth. Most of it came from the vssa plane in metal2 under every metal3 plate (about 6.7 fF for each unit) and from the metal1 tracks under the plane, since every net ran the full width of the array in each of the four active rows.

### 5.3 Fix

The plane is gone. Every active unit reaches metal1 through the same via2, metal2 island and via1 beside its capm, and each net takes a short way out from there:

- Under its own plates, and across channels that only units of the same net or dummies face, a track runs without shields.
- Along a channel where a unit or track of another net lies beside it, a track runs between two metal1 vssa shields 0.6 um away, tied to the grid line above.
- The eight C1 units form a ring round the centre. Each pair is joined across a channel that only the pair faces, and each corner link passes the inner corner of a C2d unit. The c2c and c2b exits leave up the channel between the top pair, one each side of a centre shield, and ota_out leaves down the channel between the bottom pair. The two halves of the ring meet on a metal4 bar below the array.
- The C2d units are joined by two legs in the outer column channels, outside the C1 ring, and a metal4 bar above the array. The two C2c units meet through the centre crossing of the channels.
- Where an exit passes under a metal4 bar, a metal3 vssa patch lies between them.

Two effects of the extraction set the remaining details. A plate edge couples down to metal1 and metal2 under the unit across the channel, and the plate of that unit, which lies over the track, does not screen it. Before the fix below, cin coupled 0.16 fF to c2d and 0.10 fF to c2c in this way. A metal1 vssa fence therefore runs under the grid line of every channel that carries no track and lies between units of different nets. A metal2 hop over a shielded track couples 0.06 to 0.08 fF to it, so the routing has no crossing of two signal nets inside the array.

Sum loaded vssa mainly through the metal4 grid lines along the rows, which face the top plates, and through the straps over the dummy top plates. The metal4 grid now runs only in the column channels and between the bottom-plate strips at the ends of the units, and the straps end just inside the dummy columns. Every active unit still sees the same strap and metal over itself and both gaps.

Because every route is drawn for its place in the plan, a plan letter no longer decides a unit's net. The planted layout fault is therefore a slip in the routing itself: the C2c and C2b exit tracks given each other's lane, which LVS reports as c2b shorted to c2c.

### 5.4 Result

The area is 7089 um2. The extraction gives the capacitance to ground listed in the table below, in fF, as the sum of the vssa and substrate terms.

| Net | Section 3 layout | This layout |
|---|---|---|
| c2b | 108.7 | 9.9 |
| c2c | 121.9 | 15.3 |
| c2d | 146.2 | 33.5 |
| cin | 182.1 | 48.5 |
| ota_out | 131.2 | 27.0 |
| sum | 68.1 | 43.7 |

The seven C2b, C2c and C2d plates alone hold about 33 fF of this (2.8 fF each to the substrate and about 2 fF to the grid), and the C2d net needs about 140 um of route to join the four corners. No coupling between two bottom-plate nets exceeds 0.045 fF (cin to c2c). Every unit carries 6.35 to 6.39 fF from sum other than through itself, and at gain 8 ota_out sees 0.017 fF more to sum and the other sections than that per-unit share of C1.

The column runs below used schematic switches and the present OTA extraction. The settling error is read at one instant, so it does not grow steadily with the load, and ss_hot is the corner that the section 3 layout failed.

| Run | Corner | Schematic array | Section 3 layout | This layout |
|---|---|---|---|---|
| settling error (%) | tt | 0.042 | 0.0017 | 0.037 |
| settling error (%) | ss_cold | 0.028 | 0.0048 | 0.024 |
| settling error (%) | ss_hot | 0.017 | 0.174 | 0.039 |
| settling error (%) | ff_cold | 0.067 | 0.061 | 0.066 |
| settling error (%) | ff_hot | 0.050 | 0.0071 | 0.045 |
| hold-1 unity gain (MHz) | ff_cold | 25.5 | 10.5 | 19.2 |
| phase margin (deg) | ff_cold | 63.6 | 78.2 | 69.6 |

On this layout the column gain testbench reads 0.081% at ff_hot, the caps testbench of signoff/epicol_sc_caps.toml reads a worst ratio error of 0.018% (ff_cold), and `signoff run signoff/epicol_sc_caps.toml` passes with the planted fault caught by LVS.
