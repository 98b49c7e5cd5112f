psrr - analog supply rejection at 100 kHz from sampled rows at gain 8
* ============================================================================
* psrr.spice  -  10 mV at 100 kHz on vdda over eleven dark rows at gain 8
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/fixture.spice

* ---------------------------------------------------------------------------
* Ripple on vdda only; the pixel supply stays clean
* ---------------------------------------------------------------------------

* The 10 us ripple period against the 4 us row puts each row at another
* phase of the ripple, so the reset and signal samples see different values.
vdda vdda 0 sin({vdd} 10m 100k)
vddl vddl 0 {vdd_logic}

.param gain_code1 = 1
.param gain_code0 = 0
.include bench/rows.spice
ipd pd 0 0

xcol vdda 0 vddl col vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+    column_core

.save v(phi1) v(vdda) v(col) v(out)
.tran 5n 44.2u

.control
set num_threads=1
run
linearize v(phi1) v(vdda) v(col) v(out)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat v(phi1) v(vdda) v(col) v(out)
.endc
.end
