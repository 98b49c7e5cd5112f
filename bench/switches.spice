switches - input-referred reset pedestal of the switches at gain 8
* ============================================================================
* switches.spice  -  one empty CDS row on the switches, one sample a run
* ============================================================================

.include build/xschem/sc_caps.spice
.include build/xschem/ota.spice
.include build/xschem/buffer.spice
.include build/xschem/clock_driver.spice
.include bench/pixel.spice

* ---------------------------------------------------------------------------
* Supplies and biases
* ---------------------------------------------------------------------------
vdda   vdda     0 {vdd}
vddl   vddl     0 {vdd_logic}
vref   vref_src 0 0.45
rref   vref_src vref 1k
vbias  vbias    0 {vdd}
iibias vbias    ibias 1u

* ---------------------------------------------------------------------------
* Column line held at a reset level, so the row carries no signal
* ---------------------------------------------------------------------------
vcol   col_src  0 2.0
xline  col_src  col 0 colline

* ---------------------------------------------------------------------------
* Phase requests at vddl, 2 ns edges through 1 kOhm
* ---------------------------------------------------------------------------

* phi1 is asserted from the start, so the operating point is the reset with
* sum tied to ota_out and no floating node.
vphi1  phi1_drv  0 pwl(0 {vdd_logic} 1.0u {vdd_logic} 1.002u 0)
vphi2  phi2_drv  0 pwl(0 0 1.8u 0 1.802u {vdd_logic})
vgain1 gain1_drv 0 {vdd_logic}
vgain0 gain0_drv 0 0
rphi1  phi1_drv  phi1  1k
rphi2  phi2_drv  phi2  1k
rgain1 gain1_drv gain1 1k
rgain0 gain0_drv gain0 1k

* ---------------------------------------------------------------------------
* Switches in the column connection, with their loads
* ---------------------------------------------------------------------------
xsw    col cin sum ota_out c2b c2c c2d phi1e phi1e_b sin sin_b selb selb_b
+      selcd selcd_b vdda 0 sc_switches
xcaps  cin sum ota_out c2b c2c c2d 0 sc_caps
xota   sum vref ota_out ibias vbp vdda 0 ota
xbuf   ota_out out vbp vdda 0 buffer
cadc   out 0 1p
xclk   phi1 phi2 gain1 gain0 phi1e phi1e_b sin sin_b selb selb_b selcd selcd_b
+      vddl vdda 0 clock_driver

* ---------------------------------------------------------------------------
* Estimated loads of the undrawn wires between the blocks
* ---------------------------------------------------------------------------
cw_col     col     0 20f
cw_cin     cin     0 15f
cw_sum     sum     0 10f
cw_ota_out ota_out 0 25f
cw_c2b     c2b     0 5f
cw_c2c     c2c     0 5f
cw_c2d     c2d     0 5f
cw_phi1e   phi1e   0 8f
cw_phi1e_b phi1e_b 0 8f
cw_sin     sin     0 10f
cw_sin_b   sin_b   0 10f
cw_selb    selb    0 8f
cw_selb_b  selb_b  0 8f
cw_selcd   selcd   0 8f
cw_selcd_b selcd_b 0 8f

.save v(ota_out) v(sum) v(phi1e) v(sin) v(vdda)
.tran 2n 4.0u

.control
set num_threads=1
run

* Levels at the end of the reset and in phi2. A failed measure keeps the
* start value, which no node of the row reaches.
let missing   = -1e3
let reset_v   = missing
let phi2_v    = missing
let sum_reset = missing
let sum_phi2  = missing
let rst_on    = missing
let rst_off   = missing
let sin_phi2  = missing
meas tran reset_v   find v(ota_out) at=0.99u
meas tran phi2_v    find v(ota_out) at=3.9u
meas tran sum_reset find v(sum)     at=0.99u
meas tran sum_phi2  find v(sum)     at=3.9u
meas tran rst_on    find v(phi1e)   at=0.99u
meas tran rst_off   find v(phi1e)   at=3.9u
meas tran sin_phi2  find v(sin)     at=3.9u
if reset_v = missing | phi2_v = missing | sum_reset = missing | sum_phi2 = missing
  echo "switches: a measure of the row failed"
  quit 1
end
if rst_on = missing | rst_off = missing | sin_phi2 = missing
  echo "switches: a measure of the switch gates failed"
  quit 1
end

* S_rst must be closed in the reset and open in phi2, with S_in closed
* again, or the difference below is no pedestal.
let supply = v(vdda)[0]
if rst_on < 0.9 * supply | rst_off > 0.1 * supply | sin_phi2 < 0.9 * supply
  echo "switches: phi1e or sin is not at its level in the reset or phi2"
  quit 1
end

* The OTA must hold sum at vref, within its offset, in both phases.
let reset_error = sum_reset - 0.45
let phi2_error  = sum_phi2 - 0.45
if abs(reset_error) > 20m | abs(phi2_error) > 20m
  echo "switches: sum is $&reset_error V and $&phi2_error V from vref"
  quit 1
end

let output_mv = 1000 * (phi2_v - reset_v)
let input_mv  = output_mv / 8
echo "input_mv = $&input_mv"
.endc
.end
