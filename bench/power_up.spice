power_up - gain 8 in the second full row after vdda ramps up under running rows
* ============================================================================
* power_up.spice  -  vdda ramp from 0 with rows running, gain of row two
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/sequenced.spice

* ---------------------------------------------------------------------------
* Column with its pixel, bench currents and row driver
* ---------------------------------------------------------------------------

* An ideal current source would drive its node far past the rail while vdda
* is low and stop the transient, so each bench current folds back over its
* last 50 mV of headroom. The sequencer's row lines swing to the nominal
* supply, and the pixel's row driver runs from vdda, so they are scaled by
* vdda over its final level.
.subckt powered_column vdda vddl vref sel rst tx pd phi1 phi2 gain1 gain0
+                      col ota_out
bisink   vdda isink i = 1u * (1 - exp(-max(v(vdda, isink), 0) / 50m))
bibias   vdda ibias i = 1u * (1 - exp(-max(v(vdda, ibias), 0) / 50m))

brow_sel sel_vdda 0 v = v(sel) * min(max(v(vdda) / {vdd}, 0), 1)
brow_rst rst_vdda 0 v = v(rst) * min(max(v(vdda) / {vdd}, 0), 1)
brow_tx  tx_vdda  0 v = v(tx)  * min(max(v(vdda) / {vdd}, 0), 1)
rrow_sel sel_vdda sel_px 1k
rrow_rst rst_vdda rst_px 1k
rrow_tx  tx_vdda  tx_px  1k

* The pixel supply follows vdda 1 V under it, so that RST resets fd hard and
* the pixel's own reset lag, which differs between the two histories, stays
* out of the comparison.
bvpix    vpix 0 v = max(v(vdda) - 1.0, 0)
xpix     px sel_px rst_px tx_px pd vpix 0 pixel
xline    px col 0 colline
cadc     out 0 1p

xcol vdda 0 vddl col vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+    column_core
.ends powered_column

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

* vddl is present from the start. One column sees vdda ramp from 0, the
* other the same rows on a supply settled from the start.
.param ramp_time = 20u
vramp    vdda_ramp   0 pwl(0 0 {ramp_time} {vdd})
vsteady  vdda_steady 0 {vdd}
vvddl    vddl 0 {vdd_logic}
vref     vref_src 0 0.45
rref     vref_src vref 1k

* ---------------------------------------------------------------------------
* Gain 8, a 62.5 mV column step in every row
* ---------------------------------------------------------------------------
vgin1 gin1_src 0 {vdd_logic}
vgin0 gin0_src 0 0

.param q_row = {col_fc_per_v * 0.0625}
bpd_ramp   pd_ramp   0 i = {q_row * 1e-15 / 0.3u} * in_window(time)
bpd_steady pd_steady 0 i = {q_row * 1e-15 / 0.3u} * in_window(time)

xramp   vdda_ramp vddl vref sel rst tx pd_ramp phi1 phi2 gain1 gain0
+       col_ramp out_ramp powered_column
xsteady vdda_steady vddl vref sel rst tx pd_steady phi1 phi2 gain1 gain0
+       col_steady out_steady powered_column

.save v(vdda_ramp) v(vdda_steady) v(col_ramp) v(out_ramp) v(col_steady) v(out_steady)
.save v(xramp.xpix.fd) v(xsteady.xpix.fd) v(xramp.vpix) v(xsteady.vpix)
.tran 5n 28.2u

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Second full row after vdda reaches its level
* ---------------------------------------------------------------------------
* Rows start at 175 ns plus whole rows (bench/sequenced.spice). The hold is
* read 1.75 us into the row, before phi2, and the output at 3.75 us, before
* sample_sig.
let row_first = 175n
let row_length = 4u
let ramp_end = 20u
let row_two = row_first + row_length * (ceil((ramp_end - row_first) / row_length) + 1)
let at_reset = row_two + 0.95u
let at_hold = row_two + 1.75u
let at_signal = row_two + 3.75u
let at_slope = row_two + 0.85u
let in_reset = row_two + 0.45u

run

* ---------------------------------------------------------------------------
* Readings of both columns
* ---------------------------------------------------------------------------
foreach column ramp steady
  let hold_$column   = -1
  let signal_$column = -1
  let reset_$column  = -1
  let level_$column  = -1
  let before_$column = -1
  meas tran hold_$column   find v(out_$column) at=$&at_hold
  meas tran signal_$column find v(out_$column) at=$&at_signal
  meas tran reset_$column  find v(col_$column) at=$&at_reset
  meas tran level_$column  find v(col_$column) at=$&at_signal
  meas tran before_$column find v(col_$column) at=$&at_slope
  if hold_$column < 0 or signal_$column < 0 or reset_$column < 0
    echo "power_up: a measure of the $column column failed"
    quit 1
  end
  if level_$column < 0 or before_$column < 0
    echo "power_up: a column level of the $column column failed"
    quit 1
  end
end

* Both bench pixels must reset hard, or their lag enters the comparison.
let fd_ramp    = -1
let fd_steady  = -1
let pix_ramp   = -1
let pix_steady = -1
meas tran fd_ramp    find v(xramp.xpix.fd)   at=$&in_reset
meas tran fd_steady  find v(xsteady.xpix.fd) at=$&in_reset
meas tran pix_ramp   find v(xramp.vpix)      at=$&in_reset
meas tran pix_steady find v(xsteady.vpix)    at=$&in_reset
if fd_ramp < 0 or fd_steady < 0 or pix_ramp < 0 or pix_steady < 0
  echo "power_up: a measure of the pixel reset failed"
  quit 1
end
if abs(fd_ramp - pix_ramp) > 5m or abs(fd_steady - pix_steady) > 5m
  echo "power_up: a bench pixel does not reset hard"
  quit 1
end

let vdda_at_row = -1
meas tran vdda_at_row find v(vdda_ramp) at=$&row_two
if vdda_at_row < 0 or abs(vdda_at_row - v(vdda_steady)[0]) > 1m
  echo "power_up: vdda is not at its level at the second row"
  quit 1
end

let reading_ramp   = signal_ramp - hold_ramp
let reading_steady = signal_steady - hold_steady
let step_steady    = reset_steady - level_steady
if reading_steady < 0.2 or step_steady < 0.03
  echo "power_up: the settled column reads $&reading_steady V for $&step_steady V"
  quit 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let steady_gain     = reading_steady / step_steady
let ramp_step_mv    = 1e3 * (reset_ramp - level_ramp)
let steady_step_mv  = 1e3 * step_steady
let col_slope_mv_us = 1e4 * (reset_ramp - before_ramp)
let row2_error_pct  = 100 * abs(reading_ramp / reading_steady - 1)
echo "steady_gain = $&steady_gain"
echo "ramp_step_mv = $&ramp_step_mv"
echo "steady_step_mv = $&steady_step_mv"
echo "col_slope_mv_us = $&col_slope_mv_us"
echo "row2_error_pct = $&row2_error_pct"
.endc
.end
