# OTA: open-loop gain at the bottom of the output range

All figures in this note are from schematic simulations in ngspice, the runs that its sections describe; no layout was drawn or extracted.

## 1 Observation

The plain folded cascode (input pair W 48 L 1, sinks and cascodes of nfet_g5v0d10v5, top mirror W 12 L 2) was run open loop at tt with its cascode gates from ideal sources and the DC loop closed by a bench inductor. With out at 0.95 and 1.45 V the gain was 72 and 75 dB, but with out at 0.45 V it was 60 dB. With wider sinks (W 36 L 2) a sweep of vcn from 1.0 to 1.3 V peaked at 65 dB, and doubling the sink and cascode widths again raised the peak only to 69 dB while the phase margin with 0.3 pF fell from 57 to 48 degrees.

## 2 Cause

With out at 0.45 V the sink and the NMOS cascode must share about 0.45 V. The 5 V NMOS leaves saturation softly: at 0.2 V drain-source its gm/gds is only 38 to 64 for lengths from 1 to 4 um, and about twice that at 0.25 V. The resistance looking down from out was therefore near 15 to 25 MOhm, against the 40 MOhm or more that 72 dB needs with the available input gm.

## 3 Fix

The output cascode MN4 is regulated. A small PMOS pair (MA1, MA2 with its NMOS mirror MA3, MA4 and tail MAT, about 0.45 uA) compares fold_r with fold_l and drives the gate of MN4, so fold_r is held at the level that vcn sets on the left side. The pair has its bulk on vdda, so body effect lifts its common source and MA1 stays saturated with g4 near 1.2 V. CG4 (80 fF) keeps the boost loop far below the main crossing. The open-loop gain with out at 0.45 V is now 78 to 90 dB over the five corners and at least 85 dB at 0.95 and 1.45 V.
