# OTA: mirror ratios set by device width

All figures in this note are from schematic simulations in ngspice, the runs that its sections describe; no layout was drawn or extracted.

## 1 Observation

In the first sizing runs the tail was one PMOS of W 44 L 2 mirrored from a vbp diode of W 4 L 2, meant to give 11 uA. The operating point at tt gave 9.6 uA. A direct check at equal drain voltage gave 8.3 uA from one W 40 device against 10.0 uA from ten W 4 devices, and for the NMOS sinks 9.5 uA from one W 9.6 L 4 device against 8.0 uA from eight W 1.2 L 4 devices.

## 2 Cause

The kit's g5v0d10v5 models are binned in W and L, and the threshold and mobility differ from bin to bin. A ratio made by width alone therefore carries a width-dependent error of 15 to 20%. In this OTA the top branch current is the difference of the sink and half the tail, so such an error moves it by far more.

## 3 Fix

Every current ratio from ibias is made of repeated unit devices of the diode's own size: the tail of eight W 4 L 2 units of the vbp diode, each sink of eight W 1.2 L 4 units of the ibias diode, and the buffer source of ten vbp units. The tail now carries 8.4 uA and each sink 7.5 uA at tt.
