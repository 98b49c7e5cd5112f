ramp - 9-step pixel ramp at gain 8 through the sequencer
* ============================================================================
* ramp.spice  -  9-step pixel ramp at gain 8 through the sequencer
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/supplies.spice
.include bench/fixture.spice
.include bench/sequenced.spice

* ---------------------------------------------------------------------------
* Gain 8, one settling row, then steps of 1/8 V at the OTA output
* ---------------------------------------------------------------------------
vgin1 gin1_src 0 {vdd_logic}
vgin0 gin0_src 0 0

.param q_unit = {col_fc_per_v * 0.125 / 8}
.func ramp_level(t) = max(row_index(t) - 1, 0)
bpd pd 0 i = {q_unit * 1e-15 / 0.3u} * ramp_level(time) * in_window(time)

xcol vdda 0 vddl col vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+    column_core

.save v(phi1) v(col) v(ota_out) v(out)
.tran 5n 40.12u

.control
set num_threads=1
run
linearize v(phi1) v(col) v(ota_out) v(out)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(phi1) v(col) v(ota_out) v(out)
.endc
.end
