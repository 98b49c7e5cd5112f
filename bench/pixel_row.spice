pixel_row - pixel rows through the column line into the sink and C1
* ============================================================================
* pixel_row.spice  -  reset level, steps, dark rows and lag of the pixel
* ============================================================================

.include bench/pixel.spice

.param q_unit  = {col_fc_per_v * 0.125 / 8}
.param half_on = 1
.param rows_on = 0
.param i_big   = 0

* ----------------------------------------------------------------------------
* Supplies and sink reference
* ----------------------------------------------------------------------------

vvdda  vdda  0 {vdd}
vvpix  vpix  0 {vdd}
iisink vdda  isink 1u

* ----------------------------------------------------------------------------
* Row lines at vdda through the row driver impedance
* ----------------------------------------------------------------------------

* 4 us rows as the sequencer drives them: rst 0 to 0.5 us, tx 1.1 to 1.6 us
vsel   sel_drv 0 {vdd}
vrst   rst_drv 0 pulse(0 {vdd} 0    5n 5n 0.495u 4u)
vtx    tx_drv  0 pulse(0 {vdd} 1.1u 5n 5n 0.495u 4u)
rsel   sel_drv sel 1k
rrst   rst_drv rst 1k
rtx    tx_drv  tx  1k

* ----------------------------------------------------------------------------
* Photodiode charge, 1.2 to 1.5 us into its row, measured through vpdm
* ----------------------------------------------------------------------------

* Each pulse carries its amplitude for 0.3 us once its 5 ns edges are counted.
ihalf  pdi 0 pulse(0 {half_on * col_fc_per_v * 0.5e-15 / 0.3u} 1.2u  5n 5n 0.295u)
iunit  pdi 0 pulse(0 {rows_on * q_unit * 1e-15 / 0.3u}         9.2u  5n 5n 0.295u)
ibig   pdi 0 pulse(0 {i_big}                                   13.2u 5n 5n 0.295u)
vpdm   pd  pdi 0

* ----------------------------------------------------------------------------
* Pixel, column line, sink and C1
* ----------------------------------------------------------------------------

xpix   px sel rst tx pd vpix 0 pixel
xline  px col 0 colline
xsink  col isink vdda 0 sink
cload  col 0 1p

.save v(col) i(vpdm) @b.xpix.btx[i]

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Row with a 0.5 V step
* ----------------------------------------------------------------------------
tran 0.5n 3.9u

let reset_at   = -1
let final_at   = -1
let q_seen     = -1
let q_fd       = -1
let settle_at  = -1
meas tran reset_at find v(col) at=0.95u
meas tran final_at find v(col) at=3.9u
meas tran q_seen integ i(vpdm) from=1.1u to=1.6u
meas tran q_fd integ @b.xpix.btx[i] from=1.1u to=3.9u
let col_step_v = reset_at - final_at
let tolerance  = 1e-3 * col_step_v
let col_error  = abs(v(col) - final_at)
meas tran settle_at when col_error=tolerance cross=last from=1.6u

if reset_at < 0 or final_at < 0 or settle_at < 1.6u or q_seen <= 0 or q_fd <= 0
  echo "pixel_row: a measure of the 0.5 V row failed"
  quit 1
end

let col_reset_v  = reset_at
let settle_ns    = (settle_at - 1.6u) * 1e9
let fc_per_v     = q_seen * 1e15 / col_step_v
let transfer_pct = 100 * q_fd / q_seen
echo "col_reset_v = $&col_reset_v"
echo "col_step_v = $&col_step_v"
echo "settle_ns = $&settle_ns"
echo "fc_per_v = $&fc_per_v"
echo "transfer_pct = $&transfer_pct"

* ----------------------------------------------------------------------------
* Dark, dark, one unit, 1.0 V at the lowest column level, dark
* ----------------------------------------------------------------------------
* The unit is the ramp bench's own charge, one eighth of 125 mV at tt. The
* 1.0 V charge is scaled by this corner's fc_per_v, so that step is close to
* 1.0 V at every corner and not only at tt.
let i_big_in = fc_per_v * 1e-15 / 0.3u
set fc_row = $&fc_per_v
alterparam half_on = 0
alterparam rows_on = 1
alterparam i_big   = $&i_big_in
reset
tran 0.5n 19.9u

let dark_reset = -1
let dark_final = -1
let unit_reset = -1
let unit_final = -1
let q_unit_in  = -1
let big_reset  = -1
let low_at     = -1
let lag_reset  = -1
let lag_final  = -1
meas tran dark_reset find v(col) at=4.95u
meas tran dark_final find v(col) at=7.9u
meas tran unit_reset find v(col) at=8.95u
meas tran unit_final find v(col) at=11.9u
meas tran q_unit_in integ i(vpdm) from=9.1u to=9.6u
meas tran big_reset find v(col) at=12.95u
meas tran low_at min v(col) from=13.1u to=15.9u
meas tran lag_reset find v(col) at=16.95u
meas tran lag_final find v(col) at=19.9u

if dark_reset < 0 or dark_final < 0 or unit_reset < 0 or unit_final < 0
  echo "pixel_row: a measure of the dark or unit row failed"
  quit 1
end
if q_unit_in <= 0 or big_reset < 0 or low_at < 0 or lag_reset < 0 or lag_final < 0
  echo "pixel_row: a measure of the 1.0 V or lag row failed"
  quit 1
end

* Steps are reset minus signal, so a charged row reads positive. The unit
* error compares the unit step with this corner's 0.5 V conversion.
let dark_mv        = 1e3 * (dark_reset - dark_final)
let unit_mv        = 1e3 * (unit_reset - unit_final)
let unit_error_pct = 100 * (unit_mv * 1e-3 * $fc_row / (q_unit_in * 1e15) - 1)
let col_low_v      = low_at
let col_big_step_v = big_reset - low_at
let lag_mv         = 1e3 * (lag_reset - lag_final)
echo "dark_mv = $&dark_mv"
echo "unit_mv = $&unit_mv"
echo "unit_error_pct = $&unit_error_pct"
echo "col_low_v = $&col_low_v"
echo "col_big_step_v = $&col_big_step_v"
echo "lag_mv = $&lag_mv"
.endc
.end
