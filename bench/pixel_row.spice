pixel_row - one pixel row through the column line into the sink and C1
* ============================================================================
* pixel_row.spice  -  reset level, step and settling of one pixel row
* ============================================================================

.include bench/pixel.spice

.param step_v = 0.5
.param i_pd   = {col_fc_per_v * step_v * 1e-15 / 0.3u}

* ----------------------------------------------------------------------------
* Supplies and sink reference
* ----------------------------------------------------------------------------

vvdda  vdda  0 {vdd}
vvpix  vpix  0 {vdd}
iisink vdda  isink 1u

* ----------------------------------------------------------------------------
* Row lines at vdda through the row driver impedance
* ----------------------------------------------------------------------------

vsel   sel_drv 0 {vdd}
vrst   rst_drv 0 pulse(0 {vdd} 0.2u 5n 5n 0.5u)
vtx    tx_drv  0 pulse(0 {vdd} 1.3u 5n 5n 0.5u)
rsel   sel_drv sel 1k
rrst   rst_drv rst 1k
rtx    tx_drv  tx  1k

* Photodiode charge inside the tx window, measured through vpdm
ipd    pdi 0 pulse(0 {i_pd} 1.35u 5n 5n 0.3u)
vpdm   pd  pdi 0

* ----------------------------------------------------------------------------
* Pixel, column line, sink and C1
* ----------------------------------------------------------------------------

xpix   px sel rst tx pd vpix 0 pixel
xline  px col 0 colline
xsink  col isink vdda 0 sink
cload  col 0 1p

.save v(col) i(vpdm)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Row with a 0.5 V step
* ----------------------------------------------------------------------------
tran 0.5n 3.9u

let reset_at  = -1
let final_at  = -1
let q_seen    = -1
let settle_at = -1
meas tran reset_at find v(col) at=1.25u
meas tran final_at find v(col) at=3.9u
meas tran q_seen integ i(vpdm) from=1.3u to=1.85u
let col_step_v = reset_at - final_at
let tolerance  = 1e-3 * col_step_v
let col_error  = abs(v(col) - final_at)
meas tran settle_at when col_error=tolerance cross=last from=1.8u

if reset_at < 0 or final_at < 0 or settle_at < 1.8u or q_seen <= 0
  echo "pixel_row: a measure of the 0.5 V row failed"
  quit 1
end

let col_reset_v = reset_at
let settle_ns   = (settle_at - 1.8u) * 1e9
let fc_per_v    = q_seen * 1e15 / col_step_v
echo "col_reset_v = $&col_reset_v"
echo "col_step_v = $&col_step_v"
echo "settle_ns = $&settle_ns"
echo "fc_per_v = $&fc_per_v"

* ----------------------------------------------------------------------------
* Row with a 1.0 V step, lowest column level
* ----------------------------------------------------------------------------
* The charge is scaled by this corner's own fc_per_v, so the step is close to
* 1.0 V at every corner and not only at tt. The pulse carries its amplitude
* for 0.305 us once its 5 ns edges are counted.
let i_big = fc_per_v * 1e-15 / 0.305u
alterparam i_pd = $&i_big
reset
tran 0.5n 3.9u

let low_at    = -1
let big_reset = -1
meas tran low_at min v(col) from=1.3u to=3.9u
meas tran big_reset find v(col) at=1.25u

if low_at < 0 or big_reset < 0
  echo "pixel_row: a measure of the 1.0 V row failed"
  quit 1
end

let col_low_v      = low_at
let col_big_step_v = big_reset - low_at
echo "col_low_v = $&col_low_v"
echo "col_big_step_v = $&col_big_step_v"
.endc
.end
