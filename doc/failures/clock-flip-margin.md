# Clock driver: level shifter flip margin at the crossing

All figures in this note are from schematic simulations in ngspice, the runs that its sections describe; no layout was drawn or extracted.

## 1 Observation

The clock driver testbench was run at ss, -20 C, with vdda raised to 3.6 V and vddl at 1.62 V (`signoff sim ... clock_driver --corner ss_cold --at vdd=3.6`). With the first shifter sizes (pull-down NMOS W 1 L 0.5, cross-coupled PMOS W 0.42 L 2) the weakest shifter flipped only once its input reached 1.17 V, a flip margin of 1.38 against the required 1.5. The ratio of pull-down current to held-on PMOS current at the flip point was 3.7 in the same condition, so the shifter did flip at a full 1.62 V input, but with too little room.

## 2 Cause

At ss and -20 C the pull-down NMOS has a threshold near 1 V, so its gate at 1.62 V leaves little overdrive, while the PMOS it must beat has its gate at ground and its source at 3.6 V. Near threshold the NMOS current falls steeply with the input level, so a current ratio of a few times gives only a small margin in input level.

## 3 Fix

The pull-down NMOS of every shifter was widened to W 4 L 0.5 and the cross-coupled PMOS lengthened to W 0.42 L 3. The flip level at the crossing fell to 0.98 V and the flip margin rose to 1.66. The weaker PMOS slows the rising shifter outputs, and phi1e now rises 6.5 ns after its request at ss_hot. The early lead is unchanged (28.5 ns at the crossing) because phi1e and sin both fall on the fast pull-down edge.
