supply_order - vddl rises 10 us after vdda, then two rows at gain 8
* ============================================================================
* supply_order.spice  -  vddl 10 us after vdda, then two rows at gain 8
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/fixture.spice
.include bench/sequenced.spice

* ---------------------------------------------------------------------------
* Supplies: vdda up from the start, vddl rises 10 us later
* ---------------------------------------------------------------------------

* The operating point is taken with vddl at 0, so the level shifters start
* from whatever rest they have without it.
vdda vdda 0 {vdd}
vddl vddl 0 pwl(0 0 10u 0 10.5u {vdd_logic})

* The sequencer leaves reset once vddl is up, so its first row is the first
* row after the logic supply rises.
.param seq_start = 12u

* ---------------------------------------------------------------------------
* Gain 8, a 62.5 mV column step in every row
* ---------------------------------------------------------------------------
vgin1 gin1_src 0 pwl(0 0 10u 0 10.5u {vdd_logic})
vgin0 gin0_src 0 0

.param q_row = {col_fc_per_v * 0.0625}
bpd pd 0 i = {q_row * 1e-15 / 0.3u} * in_window(time)

xcol vdda 0 vddl col vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+    column_core

.save i(vdda) v(vdda) v(col) v(ota_out) v(xcol.phi1e) v(xcol.phi1e_b) v(xcol.sin)
+     v(xcol.sin_b) v(xcol.selb) v(xcol.selb_b) v(xcol.selcd) v(xcol.selcd_b)
.tran 5n {seq_start + 8.3u}

.control
set num_threads=1
run

* Current while vddl is 0 and over the second row.
* The first row starts at 12.175 us (row0 of bench/sequenced.spice).
meas tran q_off integ i(vdda) from=1u to=10u
meas tran q_on  integ i(vdda) from=16.175u to=20.175u
let vdda_off_ua = -1e6 * q_off / 9u
let vdda_on_ua = -1e6 * q_on / 4u
let off_over_on = vdda_off_ua / vdda_on_ua
echo "vdda_off_ua = $&vdda_off_ua"
echo "vdda_on_ua = $&vdda_on_ua"
echo "off_over_on = $&off_over_on"

* Gates parked with vddl at 0: phases off, C2 sections shorted to sum
meas tran vdda_low min v(vdda) from=1u to=10u
let wrong = 0
foreach gate phi1e sin selb selcd
  meas tran top_$gate max v(xcol.$gate) from=1u to=10u
  let level = top_$gate
  if level > 0.2 * vdda_low
    echo "supply_order: $gate reaches $&level V with vddl at 0"
    let wrong = wrong + 1
  end
end
foreach gate phi1e_b sin_b selb_b selcd_b
  meas tran bottom_$gate min v(xcol.$gate) from=1u to=10u
  let level = bottom_$gate
  if level < 0.8 * vdda_low
    echo "supply_order: $gate falls to $&level V with vddl at 0"
    let wrong = wrong + 1
  end
end
echo "unparked_gates = $&wrong"

* First row after vddl against the second: CDS read from the hold, each
* over its own measured input
meas tran col_reset0  find v(col)     at=13.125u
meas tran col_signal0 find v(col)     at=16.075u
meas tran out_hold0   find v(ota_out) at=13.925u
meas tran out_signal0 find v(ota_out) at=16.075u
meas tran col_reset1  find v(col)     at=17.125u
meas tran col_signal1 find v(col)     at=20.075u
meas tran out_hold1   find v(ota_out) at=17.925u
meas tran out_signal1 find v(ota_out) at=20.075u
let gain0 = (out_signal0 - out_hold0) / (col_reset0 - col_signal0)
let gain1 = (out_signal1 - out_hold1) / (col_reset1 - col_signal1)
let first_row_error_mv = 1000 * abs(gain0 - gain1) * (col_reset0 - col_signal0)
echo "first_row_gain = $&gain0"
echo "second_row_gain = $&gain1"
echo "first_row_error_mv = $&first_row_error_mv"
.endc
.end
