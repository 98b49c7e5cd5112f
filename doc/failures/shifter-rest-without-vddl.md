# Clock driver: level shifters without vddl

All figures in this note are from `signoff sim signoff/epicol.toml supply_order --corner tt` (and `--corner ss_cold` where named) and from the clock driver testbench at tt, with every leaf simulated from its schematic.

## 1 Observation

The supply_order testbench holds vddl at 0 for 10 us with vdda up, then raises it and reads two rows at gain 8. With the first clock driver the operating point left phi1e and sin at 3.3 V, so S_rst and S_in were both closed, and selb and selb_b both low, so C2b was neither selected nor shorted. The bench counted six gate lines out of their rest. Started from a transient instead, the same shifters sat near vdda/2 for several microseconds and vdda drew about 147 uA against 31 uA in a normal row. A third clock driver in the clock driver testbench, whose vdda ramps from 0 in 1 us with vddl and every input at 0, drew 115.8 uA on average from 2 to 5.8 us and left six gate lines out of their rest.

## 2 Cause

Each shifter is a cross-coupled PMOS pair with two NMOS pull-downs driven from vddl. With vddl at 0 both pull-downs are off, the pair has no defined state, and every gate behind it follows wherever the pair settles.

## 3 Fix

A small detector in the clock driver raises the node park while vddl is low: two long PMOS in series from vdda, the lower one gated by vddl, against an NMOS gated by vddl. The series pair stays below threshold while vddl is up, so it draws no static current. park drives one W 0.42 L 0.5 NMOS on each shifter, which pulls phi1_hv, phi2_hv and gain0_hv low and gain1_hv_b low. The rest is phases off and the gain-8 code, so C2b, C2c and C2d are disconnected from ota_out and shorted to sum. After the fix, the supply_order testbench counts no gate out of its rest, vdda draws 26.6 uA with vddl at 0 against 31.9 uA in the second row, and the first row reads within 0.8 mV of the second at the OTA output (0.36 mV at ss_cold). The third driver of the clock driver testbench draws 0.003 uA with every output in its rest. The clock driver bench at tt keeps an early lead of 29.9 ns and a supply current of 0.39 uA, and the flip margin at the crossing (ss, -20 C, vdda 3.6 V) stays at 1.66.
