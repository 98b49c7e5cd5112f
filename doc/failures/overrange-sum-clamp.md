# Switches: clamp of the summing node in overrange rows

All figures in this note come from bench/overrange.spice and from single-run decks made from it, with the OTA, the switches and the array extracted and the sink, buffer and clock driver as schematics, at ss_cold and ff_hot. The trial clamps of section 2 were added as devices beside the extracted core and were not drawn.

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

The row overrange_sum_min is still missed after the recorded attempts of section 2 and the stack of section 3: the PMOS feedback clamp, NMOS followers from vdda to sum at four strengths, the dead-zone clamp and the wider S_rst. It stands in signoff/pending with its best figure, -0.573 V (ss_cold) and -0.645 V (ff_hot), both from the hot row. The dead row reads -0.199 V (ss_cold) and -0.306 V (ff_hot). The analysis below is why no further clamp on sum was tried in this step.

A clamp on sum must stay off in normal rows, where a full-scale gain-1 step takes sum to -0.095 V at ff_hot for a few nanoseconds, and it must carry 0.3 to 1 mA at -0.2 V. Any MOS clamp moves by about one decade per 100 mV at ff_hot, so one that carries 0.5 mA at -0.2 V carries about 50 uA at -0.1 V. In that normal gain-1 row it would put roughly 0.1 pC onto C2 (1 pF at gain 1), which is about 0.1 V at out. Enabling the clamp only at gain 8 and only near the phi2 edge leaves its current in normal gain-8 rows depending on how far sum dips, which is set by the signal, so it adds to the INL. The enable would also need a pulse of tens of nanoseconds after phi2 rises, which the clock driver does not make.

Slowing the input instead, with a weak path through S_in first and the full switch some time later, trades against settling. The OTA can source a few microamperes, so the weak path must stay above about 250 kOhm to hold sum, and the full switch must then wait about 200 ns. At ss_hot with both bias currents at 0.8 uA, where the settling error is 0.058 % against 0.1 % with a time constant near 145 ns, 200 ns more would raise the error about fourfold.

Meeting the row therefore needs a change of the row's phases or of the column's architecture, for example a phase that ends the fast part of S_in's closing, or keeping S_in closed through the hold so that the column's own fall is followed by the OTA. That is outside this step.
