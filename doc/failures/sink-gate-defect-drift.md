# Sink: mirror gate drift after a defect row

All figures in this note come from `signoff sim signoff/epicol.toml BENCH --corner CORNER` runs with the OTA, the switches and the capacitor array extracted from their layouts (parasitics "c") and the sink, buffer and clock driver from their schematics. bench/overrange.spice pulls the column to 0 V through 1 kOhm at the pixel end of the line, for the signal sample (mode 1, hot) or for the whole row (mode 2, dead), and reads the next row at gain 8 against a reference run. With hold at 1 a 1 uF bench capacitor holds the sink's gate, so the difference between the two runs is the sink's share.

## 1 Observation

On the unchanged sink the next row was off by -2550 uV (mode 1) and -2568 uV (mode 2) input referred at ss_cold, and by -8434 uV and -9001 uV at ff_hot, against 500 uV. With the gate held the same rows gave -552 and -3 uV at ss_cold and -1232 and 33 uV at ff_hot. The sink's gate gmir was 10.5 to 28.0 mV high at the next reset sample and still falling at its signal sample.

## 2 Cause

When col falls to 0 V the cascodes and then the output units MO1-6 leave saturation, xout falls from about 0.4 V to 0.07 V and the gate charge of MO1-6 grows. gmir drops by 38 mV (ss_cold) to 52 mV (ff_hot) within 20 ns. The pseudo-resistor filter then restores part of that drop from the reference during the 2.9 to 4 us of the defect, and when col comes back the same gate charge returns onto gmir, which ends high by what the filter restored. The drop and its return were read in a sink-only testbench with a 4 us dead row. In that testbench the cascode bias vc also fell by 0.4 V at the start of the row and rose by 0.7 V at its end, because MC1-6 couple col into vc, so a detector referred to vc reacts late.

## 3 Fix

MS, a small NMOS switch between isink and the input of the filter chain, opens while the sink is out of saturation. gmir, CF and the chain nodes then form an island that keeps its charge and gets back what the output units took when col returns. Its gate det is pulled up by MP4 (W 0.42 L 20, gate on pb) and pulled down by MD (W 0.42 L 2), whose gate is on the reference isink and whose source is on xout. MD carries 0.2 nA (ss_cold) to 1.4 nA (ff_hot) in normal rows and takes det low only when xout collapses with col. In a DC sweep of col in a sink-only testbench, det falls at col 0.19 V at ss_cold and 0.28 V at ff_hot, well under the 0.5 V floor.

Three variants were dropped. A detector built as a copy of the cascode, with its gate on a copy of vc, carried 9 to 14 nA into xout and raised the sink's noise term at ff_hot from 51.96 to 52.11 uV. A capacitor on det, meant to keep MS open until xout settles, made the residue on gmir larger. MS between the filter output and gmir left the sink's share of the next row at up to -201 uV (ff_hot, mode 1) and lowered psrr at ff_hot from 39.66 to 39.45 dB, because its gate follows vdda onto gmir. At the filter input the same figures are -139 uV and 39.57 dB.

## 4 Results

The table below gives the next row error (next_uv) with hold at 0 in uV input referred, with the value for the held gate in brackets.

| Corner | Mode 1 before | Mode 2 before | Mode 1 after | Mode 2 after |
|---|---|---|---|---|
| ss_cold | -2550 (-552) | -2568 (-3) | -682 (-552) | -82 (-3) |
| ff_hot | -8434 (-1232) | -9001 (33) | -1371 (-1233) | -34 (34) |

After the fix gmir is 0.21 to 0.48 mV high at the next reset sample and 0.10 to 0.37 mV high at its signal sample. The sink's share of the next row is then -130 and -79 uV at ss_cold and -139 and -68 uV at ff_hot. The rest of mode 1 is present with the gate held as well and comes from the OTA railing in the hot row, which the sink does not address. The other rows rerun on the changed schematic are listed in sink-gate-slow-start.md.
