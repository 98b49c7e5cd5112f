# Ramp: dark rows drift while the sink gate settles

## 1 Observation

With the pinned-well pixel model (pixel-transfer-dead-zone.md), the ramp bench through the sequencer gave an INL of 0.078% at tt, and single ramp runs at the other corners gave 0.035% (ss_cold), 0.041% (ss_hot), 0.093% (ff_cold) and 0.158% (ff_hot), a miss of the 0.1% row. The first two dark rows of every run still rose by several mV.

## 2 Cause

The sequencer holds sel low from reset until the first row, so the operating point leaves the column line at 0 V. When sel first rises the column jumps by more than 2 V, the step couples onto the sink's filtered mirror gate, and that gate, with its corner near 10 to 40 kHz, settles over tens of microseconds. The sink current, and with it the column level of the dark rows, drifts during the first rows of the ramp. The column of an array never sees this start: the previous row left the pixel line selected and the gate settled.

## 3 Fix

The bench subcircuit sequencer_cosim gained an input sel_hold, and the pixel's sel is the larger of the sequencer's sel and sel_hold. bench/sequenced.spice holds sel_hold at vdd until 0.3 us, before the first row, so the operating point starts with the pixel selected and the sink gate settled. The sequencer itself is unchanged. The ramp at gain 8 then gave an INL of 0.0014% at tt, 0.00083% at ss_cold and 0.0033% at ff_hot (signoff sim ramp, one corner each, schematic), and run A in the README gives at most 0.0033% over the five corners. modes at tt still reads 27 steps.
