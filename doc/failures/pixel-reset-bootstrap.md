# Pixel model: reset level raised by the follower

## 1 Observation

With a follower of W 2 L 2 and a 1 x 1 um MIM on fd, the pixel was run at tt for five rows with 5 fC in the third row. That row stepped the column by 0.80 V, and the reset level of the next row came out 0.54 V above the reset level of the row before it.

## 2 Cause

The reset is soft, because RST is a native device with its gate and drain both at vdda. RST charges fd within a few nanoseconds, while the column follows more slowly through the 3 pF of line and load. The follower's Vgs then falls back by about the size of the last step, and its gate capacitance (near 8 fF, against 3.6 fF for the rest of fd) pushes that charge onto fd. RST can only raise fd, so the excess stays, and at ff_hot it would lift the column reset above 2.6 V.

## 3 Fix

The follower was reduced to the smallest native device (W 1 L 0.9) and the fd MIM enlarged to 1.5 x 1.5 um (5.4 fF). With 8.2 fC in the third row, which steps the column by 0.99 V at tt, 0.82 V at the ss corners and 1.2 V at the ff corners, the next reset rises by 56 mV, 20 to 30 mV and 100 to 123 mV. The column moves by 1 V for 8.2 fC at tt.

## 4 What remains

The pixel_row bench (`signoff sim signoff/epicol.toml pixel_row --corner ff_hot`, schematic sink) still shows the reset after a 1.0 V row at 2.615 V, 15 mV above the 2.6 V top of the column range in the plan, and 2.557 V before it. The ramp and modes benches reset the column at most at 2.562 V (run A in the README, ff_hot). The excess belongs to the bench pixel model, whose soft reset cannot pull fd down; the column's own devices are not judged at that level by any row yet.
