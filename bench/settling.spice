settling - 1 V step at the buffer output into 1 pF, gain 8
* ============================================================================
* settling.spice  -  error at out from 1 us after phi2 rises, 1 V step
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/supplies.spice
.include bench/fixture.spice
.include bench/drive.spice

* ---------------------------------------------------------------------------
* One settling row, then a row whose phi2 is held 4 us for the final value
* ---------------------------------------------------------------------------
vphi1  phi1_drv  0 pwl(0 0 0.2u 0 0.202u {vdd_logic} 1.2u {vdd_logic} 1.202u 0
+                      4.2u 0 4.202u {vdd_logic} 5.2u {vdd_logic} 5.202u 0)
vphi2  phi2_drv  0 pwl(0 0 2.0u 0 2.002u {vdd_logic} 4.15u {vdd_logic} 4.152u 0
+                      6.0u 0 6.002u {vdd_logic} 10.0u {vdd_logic} 10.002u 0)
vgain1 gain1_drv 0 {vdd_logic}
vgain0 gain0_drv 0 0
vsel   sel_drv   0 {vdd}
vrst   rst_drv   0 pwl(0 0 0.2u 0 0.205u {vdd} 0.7u {vdd} 0.705u 0
+                      4.2u 0 4.205u {vdd} 4.7u {vdd} 4.705u 0)
vtx    tx_drv    0 pwl(0 0 1.3u 0 1.305u {vdd} 1.8u {vdd} 1.805u 0
+                      5.3u 0 5.305u {vdd} 5.8u {vdd} 5.805u 0)

.param q_step = {col_fc_per_v * 0.125}
ipd pd 0 pulse(0 {q_step * 1e-15 / 0.3u} 5.35u 5n 5n 0.3u 20u)

xcol vdda 0 vddl col vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+    column_core

.save v(phi2) v(out) v(vddl)
.tran 5n 10.1u

.control
set num_threads=1
run
meas tran logic find v(vddl) at=1u
let half = logic / 2
meas tran t_phi2  when v(phi2)=$&half rise=1 td=5u
meas tran v_start find v(out) at=5.95u
meas tran v_final find v(out) at=9.95u
let t_check = t_phi2 + 1u
meas tran v_check find v(out) at=$&t_check
let step = v_final - v_start
if abs(step) < 0.5
  echo "settling: output step of $&step V, not near 1 V"
  quit 1
end

* The largest error over the second microsecond of phi2, so a residue that
* rings through zero at the 1 us instant still counts
let t_end = t_check + 1u
let residue = abs(v(out) - v_final)
meas tran residue_max max residue from=$&t_check to=$&t_end
let error_pct = 100 * residue_max / abs(step)
let error_at_check_pct = 100 * abs(v_check - v_final) / abs(step)
echo "step_v = $&step"
echo "error_at_check_pct = $&error_at_check_pct"
echo "error_pct = $&error_pct"

* Record for the datasheet plot
linearize v(phi2) v(out)
set wr_singlescale
set wr_vecnames
wrdata settling.dat v(phi2) v(out)
.endc
.end
