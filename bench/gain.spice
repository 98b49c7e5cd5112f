gain - gain-8 error from the slope of two CDS rows
* ============================================================================
* gain.spice  -  gain-8 error from two CDS rows, and the early-phase lead
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/supplies.spice
.include bench/fixture.spice

.param gain_code1 = 1
.param gain_code0 = 0
.include bench/rows.spice

* ---------------------------------------------------------------------------
* Photodiode charge: rows 0 and 1 empty, row 2 a 125 mV column step
* ---------------------------------------------------------------------------
.param q_step = {col_fc_per_v * 0.125}
ipd pd 0 pulse(0 {q_step * 1e-15 / 0.3u} 9.35u 5n 5n 0.3u 20u)

xcol vdda 0 vddl col vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+    column_core

.save v(phi1) v(col) v(ota_out) v(xcol.phi1e) v(xcol.sin) v(vdda)
.tran 5n 12.2u

.control
set num_threads=1
run
meas tran supply find v(vdda) at=1u
let half = supply / 2
meas tran lead trig v(xcol.phi1e) val=$&half fall=1 td=4.2u targ v(xcol.sin) val=$&half fall=1 td=4.2u
if lead < 0
  echo "gain: sin opened before phi1e"
  quit 1
end
let lead_ns = lead * 1e9
echo "early_lead_ns = $&lead_ns"
linearize v(phi1) v(col) v(ota_out)
set wr_singlescale
set wr_vecnames
wrdata gain.dat v(phi1) v(col) v(ota_out)
.endc
.end
