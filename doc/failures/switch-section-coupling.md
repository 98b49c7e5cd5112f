# Switches layout: section nets coupled to ota_out

The switches connect each C2 section (c2b, c2c, c2d) either to ota_out through a transmission gate or to sum through a shorting NMOS. At gain 8 all three sections sit on sum, so any capacitance from ota_out to sum or to a section adds to the 125 fF of C2a, and any capacitance from cin to the same nets adds to C1. The figures below come from the netlist that Magic extracts from the drawn switches (parasitics "c").

## 1 Observation

The first DRC- and LVS-clean layout of mag/sc_switches.tcl passed its own pedestal row, but the gain testbench with the extracted switches in the column (OTA extracted, array as schematic) read a gain-8 error of 4.9% at ff_cold against the 1.5% limit. With the schematic switches the same testbench read 0.04%. The extracted couplings that set the error are given in the table below.

| Coupling | First layout (fF) |
|---|---|
| ota_out to c2b | 2.62 |
| ota_out to c2c | 1.22 |
| ota_out to c2d | 1.19 |
| ota_out to sum | 0.56 |
| Sum at gain 8 | 5.59 |

## 2 Cause

The east ports were fed by metal2 tracks 0.4 um apart, with ota_out directly beside c2b, c2c and c2d over most of the cell width, and every device dropped both diffusions up into that channel on parallel metal1 strips. The diffusion contacts ran the full device width, so each switch also carried about 0.09 fF per um of width between its own two ends in local interconnect and metal1.

## 3 Fix

The circuit and the schematic are unchanged. Every device is turned by 90 degrees so that its two diffusions face north and south, and the north net leaves upwards while the south net leaves downwards. The devices sit in three rows:

- the transmission gates and S_rst, with ota_out on every north diffusion and a section net or sum on every south one
- the shorting switches and the S_rst dummy, directly under their gates, with a section net north and sum south
- the input switch, below a vssa rail and the sin lines

ota_out runs alone along the top edge, with the gate lines of the first row and a vdda and a vssa rail between it and the devices. The section tracks lie between the first two rows, c2b apart from c2c by a vssa rail so the gain-4 feedback stays clean as well. The sum track lies under the second row and cin along the bottom edge. Every rail runs to the east edge, because past the last device it is the only shield between the port tracks. S_rst and its dummy share one metal1 column at sum, and each gate's NMOS and PMOS stay side by side.

The diffusion contacts cover 20% of the width (the generator's minimum), centred, with one metal1 pad on each. This leaves roughly 0.03 fF per device between its two ends. The added diffusion resistance is a few hundred ohms on the 4 um PMOS, small beside the on resistance of the gate, and it is not in the extracted netlist because only capacitance is extracted.

## 4 Result

The couplings after the fix were read from build/extracted/sc_switches.spice after `signoff extract signoff/epicol_sc_switches.toml`, and are given in the table below. Most of what remains is the devices' own contacts.

| Coupling | After the fix (fF) |
|---|---|
| ota_out to c2b | 0.070 |
| ota_out to c2c | 0.066 |
| ota_out to c2d | 0.100 |
| ota_out to sum | 0.028 |
| Sum at gain 8 | 0.264 |
| cin to sum, c2b, c2c or c2d | 0.000 |
| c2b to c2c (gain 4) | 0.079 |

With C2a at 125 fF these couplings alone lower the gain-8 ratio by 0.264 / 125.26, which is 0.21%. `signoff run signoff/epicol_sc_switches.toml -j 2` ends in SIGNOFF PASS on the extracted netlist, with a worst pedestal sigma of 0.024 mV at ff_hot. `signoff sim signoff/epicol.toml gain --corner ff_cold` with the extracted OTA, array and switches reads a gain-8 error of 0.33%, which also carries the array's own coupling.
