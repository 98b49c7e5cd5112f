# Sequencer: skewed gain bits latched a third code

All figures in this note are from `signoff sim signoff/epicol.toml gain_skew --corner tt`, with every leaf simulated from its schematic and the sequencer in Icarus through d_cosim.

## 1 Observation

The gain_skew testbench runs two rows at gain 4, then changes gain_in from 01 to 10 with bit 0 falling at cycle 76 and bit 1 rising two cycles later, and near the end of row 4 raises bit 0 for two cycles. With the first sequencer, the row after the skewed change read a gain of 1.05 where 4 or 8 was due, and gain_invalid was raised for one row.

## 2 Cause

The code was latched at the start of a row whenever the last two synchronised samples agreed. A skew of two cycles leaves 00 on the pins for two cycles, which passes that test, and a two-cycle 11 passes it the same way.

## 3 Fix

A counter of three bits records how many cycles gain_sync has held its value, and a code is latched only after six. A skew of up to four cycles (200 ns) between the two bits therefore keeps the old code for one more row. After the fix, the same testbench reads gains of 4.18, 4.18, 4.18, 8.34 and 8.34 (gain read from the hold to phi2), with no third gain and gain_invalid never raised.
