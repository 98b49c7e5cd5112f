# OTA: slow tail in the step response

All figures in this note are from schematic simulations in ngspice, the runs that its sections describe; no layout was drawn or extracted.

## 1 Observation

A development testbench steps the OTA in a gain-9 capacitive loop (C2 125 fF, C1 1 pF, 0.5 pF on out) by 0.9 V at the output. At ss_hot the error fell below 0.1% after about 300 ns but then overshot to +0.38% and decayed with a time constant near 300 ns, so it stayed above 0.1% until about 0.8 us. At tt the overshoot was +0.09%.

## 2 Cause

The output swing couples into vcp through the gate-drain capacitance of MP4. The bias loop then ran at 0.24 to 0.5 uA a branch with a loop gain estimated near 0.8 (MCK twice MCN), so vcp and vcn recovered slowly, and they were still 0.3 mV off 0.6 us after the step. Forcing either node from an ideal source removed most of the tail. The boost loop, with 150 fF on g4, added a smaller slow term of its own.

## 3 Fix

MCK was made four times MCN and the loop current raised to about 0.8 uA a branch at tt, which lowers the loop gain and the node impedances. CG4 was reduced to 80 fF. The same step now settles within 0.1% at about 0.5 us at ss_hot and stays inside the band.
