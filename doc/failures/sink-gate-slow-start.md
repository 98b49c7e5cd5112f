# Sink: slow start of the mirror gate filter at power-up

Unless marked otherwise, the figures in this note come from `signoff sim signoff/epicol.toml BENCH --corner CORNER` runs with the OTA, the switches and the capacitor array extracted from their layouts (parasitics "c") and the sink, buffer and clock driver from their schematics. bench/power_up.spice ramps vdda from 0 to its corner value in 20 us with vddl present and the sequencer running rows from the start, and compares the gain 8 reading of the second full row after the ramp (from 24.175 us) with the same row of a twin column whose supply is settled from the start.

## 1 Observation

On the unchanged sink the second row read 205.4% off at ss_cold, 34.0% at ff_hot and 57.8% at ff_hot with vdda ramping to 3.0 V, against 1.5%. In a sink-only testbench with the same ramp, gmir was still 281 mV under the reference isink at 24 us at ss_cold and 95 mV under it at ff_hot.

## 2 Cause

The pseudo-resistors MF1-5 have their gates on vdda and conduct only once vdda is about one threshold above gmir, near vdda = 2 V, and the filter then has little more than its own time constant (12 us at ss_cold) before the second row. The ramp also couples through the gates of MF1-5 into the filter. In the sink-only testbench at ff_hot, gmir of the unchanged sink was 8 mV over isink at the end of the ramp, so a gate released while vdda still rises ends high.

## 3 Fix

MU, a small NMOS switch from isink to gmir, ties the gate to the reference while vdda rises and opens about 2 us after the ramp ends. A 206 fF capacitor CR from vdda drives its ramp current (31 nA at 0.15 V/us) into the diode MRD, and MRM, twice MRD, pulls node sn down against MPSN (about 30 nA from pb). While sn is low, MPI drives st to vdda, MNS (gate on isink, about 0.1 uA) bounds the current it draws, and CS slows the fall of st so that MU injects little charge when it opens. With vdda steady, sn sits at vdda and st at 0 V, and none of these devices draws current in normal rows.

An earlier version compared a small copy of the reference unit, with its gate on the filter output, with 95% of a second copy and switched MU from that. It held the filter output at its threshold instead of switching cleanly, released gmir 3 mV under isink and left 2.2% at ss_cold, so it was dropped.

The bench was changed as well. Its pixel ran from vdda and reset softly, so the two columns carried different reset lag into the second row. The pixel supply now follows vdda 1 V under it, as in bench/overrange.spice, and the bench fails if either pixel does not reset hard.

## 4 Results

The table below gives the rows rerun on the changed sink at one corner each, with the same row of the unchanged sink where it was run.

| Row | Corner | Before | After | Limit |
|---|---|---|---|---|
| power_up_row2 | ss_cold | 205.4 % | 0.898 % | 1.5 % |
| power_up_row2 | ff_hot | 34.0 % | 1.333 % | 1.5 % |
| power_up_row2_3v0 | ff_hot, vdd 3.0 | 57.8 % | 1.017 % | 1.5 % |
| sink_floor | ff_cold | 0.3249 V | 0.3264 V | 0.5 V |
| sink_floor | ss_cold | 0.3394 V | 0.3398 V | 0.5 V |
| sink_floor | ss_hot | | 0.4282 V | 0.5 V |
| psrr (stretch) | ff_hot | 39.66 dB | 39.57 dB | 40 dB |
| sink_filter | ff_cold | 40.76 kHz | 40.64 kHz | 100 kHz |
| sink_filter | ss_cold | 13.64 kHz | 13.60 kHz | 100 kHz |
| noise, sink term | ff_hot | 51.96 uV | 51.93 uV | |
| noise | ff_hot | 185.0 uV | 185.0 uV | 220 uV |
| current | tt | 45.327 uA | 45.327 uA | 60 uA |
| gain | ff_hot | | 0.315 % | 1.5 % |

The other noise terms at ff_hot did not move (reset_ota 121.7, reset_switch 77.83, ota_phi2 67.11, input_switch 73.38, flicker 24.69 and buffer 12.9 uV). In a copy of the power-up deck at ff_hot, gmir of the ramped column was within 0.06 mV of the twin's through the second row. That copy ran before the hold detector and MS took their final form. What remains of the 1.333% is a fd step of the ramped pixel 1.2 mV larger than the twin's between the two samples, which the sink does not cause and which was not traced further. The startup bench (1.342 us against 10 us) and supply_order_parked (0 gates) held at ss_cold with MS at the filter output and were not rerun after the move. supply_order_first_row gave no value in that run, because its figure (0.351 mV) is not declared as printed in mV.
