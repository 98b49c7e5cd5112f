offset - input-referred column offset at gain 8, no signal
* ============================================================================
* offset.spice  -  one empty CDS row at gain 8, one mismatch sample a run
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/supplies.spice
.include bench/fixture.spice

.param gain_code1 = 1
.param gain_code0 = 0
.include bench/rows.spice
ipd pd 0 0

xcol vdda 0 vddl col vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+    column_core

.save v(ota_out) v(vref)
.tran 5n 8.2u

.control
set num_threads=1
run
meas tran v_out find v(ota_out) at=8.1u
meas tran v_ref find v(vref)    at=8.1u
let input_mv = 1000 * (v_out - v_ref) / 8
echo "input_mv = $&input_mv"
.endc
.end
