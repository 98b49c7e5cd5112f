# Pixel model: photodiode dump and lag

All figures in this note are from schematic simulations in ngspice, the runs that its sections describe; no layout was drawn or extracted.

## 1 Observation

The first pixel model had a linear 10 fF capacitor from pd to vss, a follower of W 4 L 0.9, a 1 x 1 um MIM on fd and a TX of W 0.42 L 0.5. It was run at tt for five rows into the column line, the sink and a 1 pF load, with 2 fC pulled from pd in the second row only. The column stepped by 1.67 V in the first row, which had no charge, and by 381, 53 and 31 mV in the dark rows after the charged one.

## 2 Cause

pd has no DC path, so the operating point left it at 0.09 V through gmin, and the first transfer filled it from fd. From then on fd sat above the TX barrier (vdda less the TX threshold), so TX worked as a barrier and not as a switch. The 10 fF kept relaxing through the subthreshold TX in every row and drew its charge from fd, as lag.

## 3 Fix

pd now carries only the TX source junction, so all the charge that a bench pulls out of pd during the transfer reaches fd, as with a pinned diode that empties completely. pd and fd are held at DC through bench-only 1 GH inductors, which move no charge in a transient. fd is tied to a replica of RST at 30 nA, just under its soft-reset level, and pd to a replica of TX at 20 pA, lowered by 0.46 vdd for the tx gate coupling, which is the level that pd keeps between rows. TX was lengthened to L 1, which lowers its barrier by 0.24 V at tt and leaves fd more room before TX leaves saturation. With 4.1 fC in the first and third rows, the first row now reads within 2% of the third at all five corners, and the dark row after each charged row steps by 4 to 12 mV.

The TX device and the pd replica were replaced afterwards by a pinned well with a behavioural transfer (pixel-transfer-dead-zone.md), because the barrier still left a dead zone at low charge.
