current - supply current of one column over a row
* ============================================================================
* current.spice  -  vdda and vddl current averaged over one row
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/supplies.spice
.include bench/fixture.spice

.param gain_code1 = 1
.param gain_code0 = 0
.include bench/rows.spice
ipd pd 0 pulse(0 {col_fc_per_v * 0.0625e-15 / 0.3u} 1.35u 5n 5n 0.3u 4u)

xcol vdda 0 vddl col vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+    column_core

* The sink's current reaches the column through the pixel, so the pixel
* supply counts. Bias inputs are fed from vdda and count there.
.save i(vdda) i(vddl) i(vpix)
.tran 5n 8.2u
.control
set num_threads=1
run
meas tran q_vdda integ i(vdda) from=4.2u to=8.2u
meas tran q_vddl integ i(vddl) from=4.2u to=8.2u
meas tran q_vpix integ i(vpix) from=4.2u to=8.2u
let supply_ua = -1e6 * (q_vdda + q_vddl + q_vpix) / 4u
let vddl_ua = -1e6 * q_vddl / 4u
echo "supply_ua = $&supply_ua"
echo "vddl_ua = $&vddl_ua"
.endc
.end
