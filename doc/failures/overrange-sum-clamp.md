# Switches: clamp of the summing node in overrange rows

All figures in sections 1 to 4 come from bench/overrange.spice and from single-run decks made from it, with the OTA, the switches and the array extracted and the sink, buffer and clock driver as schematics, at ss_cold and ff_hot. The trial clamps of section 2 were added as devices beside the extracted core and were not drawn.

## 1 Observation

The first clamp was a diode-connected PMOS of W 0.42 L 4 from ota_out to sum, its well on vdda. With it the overrange bench gave the figures below (hold = 1 holds the sink's mirror gate, so that the next row shows the switches and the OTA alone).

| Figure | ss_cold | ff_hot |
|---|---|---|
| lowest sum, hot row (V) | -0.575 | -0.647 |
| lowest sum, dead row (V) | -0.196 | -0.306 |
| lowest cin, hot row, at the next row start (V) | -0.238 | -0.199 |
| next row after a hot row, hold = 1 (uV) | -2 | -7 |
| clamp current at ota_out 1.45 V (pA) | 0.02 | 10.5 |

The ramp and gain benches at ff_hot read an INL of 1.16% and a gain error of 2.49% with this clamp, against 0.004% and 0.315% without it.

## 2 Cause

Both dips are fast capacitive divisions. In the hot row S_in closes at the start of phi2 onto a column at 0 V, and cin falls from 2.03 V to 0.47 V within 4 ns at ff_hot. In the dead row the column is pulled down within about 10 ns in phi1, while S_rst separates sum from the load on ota_out. The PMOS passes only what the OTA can source, and only once ota_out stands one threshold above sum, so it acts after the dip. It also conducts inside the output range (1.0 V across it at the top), which gave the INL. Once it conducted, it delivered more charge than the row needed, so the OTA ended the hot row at its low rail with ota_out at 0.09 to 0.13 V and sum at 0.48 V. When S_rst closed at the next row start, sum fell by 0.27 V while cin floated, and cin followed it below -0.2 V.

A clamp that holds sum above -0.2 V in the hot row must deliver 0.3 to 1 mA at -0.2 V. The trials below were NMOS followers from vdda to sum, their gate set by a diode-connected replica fed from vbp and held by an ideal capacitor, in the hot (mode 1) and dead (mode 2) rows at ff_hot. The currents are DC values at ff_hot.

| Clamp NMOS | Replica | Lowest sum, hot (V) | Lowest sum, dead (V) | Current at sum -0.2 V | Current at sum 0.45 V |
|---|---|---|---|---|---|
| 2 x W 10 L 1 | W 1 L 1, 52 nA, 0.5 pF | -0.471 | -0.210 | 42 uA | 51 pA |
| 4 x W 10 L 1 | W 2 L 1, 105 nA, 1 pF | -0.365 | -0.167 | 91 uA | 120 pA |
| 16 x W 10 L 1 | W 2 L 1, 105 nA, 1 pF | -0.252 | -0.117 | 364 uA | 480 pA |
| 8 x W 10 L 0.5 | W 2 L 1, 105 nA, 1 pF | -0.144 | -0.064 | 834 uA | 4.8 nA |

The current moves by about one decade for every 100 mV of sum at ff_hot, so a follower strong enough at -0.2 V leaks 0.1 to 5 nA at vref. That current integrates on C2 from the reset sample to the signal sample (0.5 nA is 4 mV/us at out at gain 8), which the settling and offset rows cannot carry. At ss_cold the same W 160 L 1 follower leaks 12 pA and holds sum at -0.151 V. Without the gate capacitor the clamp's own Cgs pulled its gate down with sum and it did almost nothing. A clamp with a dead zone (a small NMOS sensing sum into a PMOS diode that sits off against a 21 nA source, mirrored 48 and 95 times) leaks nothing at rest but turned on too late, and sum still fell to -0.63 V at ff_hot.

A normal row at gain 1 with a 1.08 V pixel step takes sum to -0.095 V at ff_hot and 0.049 V at ss_cold, so any clamp on sum must also stay off down to about -0.1 V.

## 3 Fix

The PMOS was replaced by a stack of a diode-connected PMOS (well on vdda) and a diode-connected NMOS, both W 0.42 L 2, from ota_out to sum. The stack draws 0.24 pA at ota_out 1.45 V and 9 pA at 1.65 V at ff_hot, and it returns the OTA to its range within the hot row (ota_out 1.09 V at ff_hot from 6.8 us on). The overrange bench now reads as follows.

| Figure | ss_cold | ff_hot |
|---|---|---|
| lowest sum, hot row (V) | -0.573 | -0.644 |
| lowest sum, dead row (V) | -0.199 | -0.306 |
| lowest cin, all rows (V) | -0.040 | -0.039 |
| next row after a hot row, hold = 1 (uV) | -214 | -268 |
| next row after a dead row, hold = 1 (uV) | 32 | 38 |
| leaf current at ota_out 1.45 V (pA) | 0.006 | 0.29 |

The remaining next-row error after a hot row is the OTA's cascode bias (vcn and vcp 0.7 mV off at the reset sample at ff_hot), disturbed as the column returns from 0 V to its reset level at the row start.

The dips of sum are not fixed. Sum stays below -0.2 V for 124 ns (ff_hot) and 228 ns (ss_cold) in the hot row, and for 16.5 ns at ff_hot in the dead row. A clamp that meets the limit needs a strong follower that is enabled only in phi1 and for the first tens of nanoseconds of phi2, with its gate charge kept off sum, or a column that cannot fall more than about 0.8 V below the held level of cin at gain 8. Both change blocks outside the switches. Widening S_rst to W 5 raised the dead-row minimum at ff_hot only to -0.229 V.

## 4 Why the lowest sum stays open

The row overrange_sum_min is still missed after the recorded attempts of section 2 and the stack of section 3: the PMOS feedback clamp, NMOS followers from vdda to sum at four strengths, the dead-zone clamp and the wider S_rst. It stands in signoff/pending with its best figure, -0.571 V (ss_cold) and -0.644 V (ff_hot) in run D of the README (the kept design of section 5), both from the hot row. The dead row read -0.193 V (ss_cold) and -0.297 V (ff_hot) in the same run. The analysis below is why no further clamp on sum was tried in this step.

A clamp on sum must stay off in normal rows, where a full-scale gain-1 step takes sum to -0.095 V at ff_hot for a few nanoseconds, and it must carry 0.3 to 1 mA at -0.2 V. Any MOS clamp moves by about one decade per 100 mV at ff_hot, so one that carries 0.5 mA at -0.2 V carries about 50 uA at -0.1 V. In that normal gain-1 row it would put roughly 0.1 pC onto C2 (1 pF at gain 1), which is about 0.1 V at out. Enabling the clamp only at gain 8 and only near the phi2 edge leaves its current in normal gain-8 rows depending on how far sum dips, which is set by the signal, so it adds to the INL. The enable would also need a pulse of tens of nanoseconds after phi2 rises, which the clock driver does not make.

Slowing the input instead, with a weak path through S_in first and the full switch some time later, trades against settling. The OTA can source a few microamperes, so the weak path must stay above about 250 kOhm to hold sum, and the full switch must then wait about 200 ns. At ss_hot with both bias currents at 0.8 uA, where the settling error is 0.058 % against 0.1 % with a time constant near 145 ns, 200 ns more would raise the error about fourfold.

Meeting the row therefore needs a change of the row's phases or of the column's architecture, for example a phase that ends the fast part of S_in's closing, or keeping S_in closed through the hold so that the column's own fall is followed by the OTA. That is outside this step.

## 5 Middle node of the stack

### 5.1 Case

The stack of section 3 left its middle node fb floating. On the tree of commit 61ede56 the settling bench read 0.133 % at ff_cold, against 0.067 % without the stack and a limit of 0.1 %. With the reset switch of section 5.3 drawn as well, the ramp bench still read an INL of 0.132 % at ff_hot against 0.1 %.

### 5.2 Cause

fb kept charge from earlier rows and was kicked by the step of ota_out through the gate capacitance of MPfb and the wiring. MNfb then leaked into sum for the rest of the row, which gave the slow tail. In the drawn leaf a second path adds to this. At gain 8 c2c and c2d are parked on sum, and the fb track ran beside c2d and its lines crossed every C2 section track, so part of the swing of fb reached the summing node directly. That swing depends on the signal, so it showed as INL.

### 5.3 Fix

MNfr (W 0.42 L 0.5, gate phi1e) resets fb to ota_out in phi1, so every row starts from the same charge. MCfb, a PMOS capacitor of W 4 L 2 with its gate on fb and source, drain and well on vdda, holds fb against the step of ota_out with about 18 fF. In mag/sc_switches.tcl the stack, its reset and MCfb sit west of the section switches, next to S_rst. fb is joined on a metal2 track inside row 1, and the gate and drain lines of MNfb rise past selb_b, selcd_b and vssa only, so fb no longer runs beside or across c2b, c2c or c2d. Two high-voltage wells side by side in row 1 are now kept 2 um apart (nwell.8).

With the leaf simulated from its schematic, the reset alone gave an INL of 0.034 % at ff_hot, and MCfb W 4 on top of it gave 0.021 % and a settling error of 0.0667 % at ff_cold. A W 8 capacitor gave the same. The INL with no stack at all is 0.0038 %.

### 5.4 Drawn tries

Every figure in the table below comes from signoff/epicol.toml with the OTA, the switches and the array extracted and the sink, buffer and clock driver as schematics, settling at ff_cold and the ramp at ff_hot. The coupling column is the extracted wiring capacitance from fb to sum, c2c and c2d together.

| Try | Layout | Coupling (fF) | Settling, ff_cold (%) | INL, ff_hot (%) | Area (um2) |
|---|---|---|---|---|---|
| 0 | reset alone, stack east of the section switches, fb beside c2d (commit f9cb852) | 0.76 | 0.109 | 0.132 | 1253.5 |
| 1 | MCfb W 4 L 2 at the east end of row 1, fb track as in try 0 | 1.17 | 0.0766 | 0.109 | 1447.3 |
| 2 | as try 1, fb track two tracks below c2d | 0.80 | 0.0742 | 0.0870 | 1447.3 |
| 3 | as try 2, MCfb W 8 | 0.80 | 0.0700 | 0.0712 | 1546.4 |
| 4 | MCfb W 8, fb joined inside row 1 with one riser across the C2 section tracks | 0.20 | 0.0688 | 0.0510 | 1546.4 |
| 5 | as try 4, row-1 track 0.5 um higher, away from c2b | 0.20 | 0.0687 | 0.0484 | 1546.4 |
| 6 | as try 5, MCfb W 16 | 0.20 | 0.0675 | 0.0436 | 1744.6 |
| 7 | stack west of the section switches, MCfb W 8 | 0.11 | 0.0671 | 0.0255 | 1566.2 |
| 8 | as try 7, MCfb W 4 (kept) | 0.11 | 0.0681 | 0.0271 | 1467.1 |

The capacitance alone brought the INL down slowly, by 10 to 20 % for each doubling. The coupling to the parked sections set most of the remaining error, and the move of the stack removed it. The W 4 capacitor was kept because the W 8 one improved the INL by only 0.002 % for 99 um2. A MIM capacitor was not tried.

### 5.5 Kept design

The kept design (try 8) reads as follows in the same configuration.

| Bench | Corner | Figure | Value | Target |
|---|---|---|---|---|
| settling | ff_cold | error (%) | 0.0681 | under 0.08 |
| ramp | ff_hot | INL (%) | 0.0271 | under 0.04 |
| gain | ff_hot | error (%) | 0.354 | at most 1.5 |
| overrange | ss_cold | next row after a hot, dead and stuck-high row (uV) | -80.9, -67.9, 22.4 | at most 500 |
| overrange | ff_hot | next row after a hot, dead and stuck-high row (uV) | -28.6, -10.6, -90.8 | at most 500 |
| offset | tt | sigma of 30 samples (mV) | 0.431 | at most 1 |

The gain error with the reset alone was 0.540 % at ff_hot, and 0.311 % without the stack. The lowest sum is unchanged (-0.571 V at ss_cold, -0.644 V at ff_hot) and stays pending as in section 4. signoff/epicol_sc_switches.toml ends SIGNOFF PASS, and its pedestal row reads a sigma of 0.140 mV at ff_hot (0.216 mV with the reset alone). At ff_hot a few of the 30 samples sit about 0.45 mV below the rest, in both versions, and the cause of that spread was not traced.
