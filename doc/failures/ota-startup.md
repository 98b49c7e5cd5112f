# OTA: cascode bias loop left in its low state

All figures in this note are from schematic simulations in ngspice, the runs that its sections describe; no layout was drawn or extracted.

## 1 Observation

The start-up testbench ramps vdda from 0 to its corner value in 1 us with no operating point. With the first start-up device (an NMOS from vcp to vcn with its gate on ibias) the loop stayed low at tt for the whole 20 us: vcn 0.41 V, vcp 0.48 V under vdda, out 0.09 V and the boost output g4 at ground. A later version with a three-device start-up and 300 fF decoupling on vcp and vcn failed in the same way at ff_hot (vcn 0.61 V at 20 us).

## 2 Cause

The loop has a second state in which both diodes carry only nA, and from there it grows only very slowly. The gate of the first device sat at the ibias diode level, so it stopped injecting once vcn reached about 0.3 V, well before the loop could carry itself. In the later version the sense device was strong enough to end injection at vcn near 0.6 V at ff_hot, and the decoupling capacitors needed more charge than the loop could supply at that current.

## 3 Fix

A weak PMOS (MSP, gate on vbp) pulls node sx up, a weak long NMOS (MSD, W 0.42 L 20, gate on vcn) pulls it down once vcn is close to its final level, and MSU injects from vcp into vcn while sx is high. The decoupling capacitors were removed, and the loop runs at about 0.8 uA a branch (MCK four times MCN). The bias and out now settle within 1% between 0.21 and 0.47 us after the end of the 1 us ramp at the five corners, and a 100 us ramp at tt, ss_cold and ff_hot also leaves the loop running.
