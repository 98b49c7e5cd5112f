sink_defect - sink gate and next row after a row with col pulled to 0 V
* ============================================================================
* sink_defect.spice  -  sink gate drift after a dead row, against a clean twin
* ============================================================================

.include bench/pixel.spice

* ---------------------------------------------------------------------------
* Pixel, column line, sink and C1
* ---------------------------------------------------------------------------
.subckt pixel_column sel rst tx pd vdda col
iisink vdda isink 1u
xpix   px sel rst tx pd vdda 0 pixel
xline  px col 0 colline
xsink  col isink vdda 0 sink
cload  col 0 1p
.ends pixel_column

* ---------------------------------------------------------------------------
* Supply and row lines at vdda through the row driver impedance
* ---------------------------------------------------------------------------

* 4 us rows as the sequencer drives them: rst 0 to 0.5 us, tx 1.1 to 1.6 us
vvdda  vdda    0 {vdd}
vsel   sel_drv 0 {vdd}
vrst   rst_drv 0 pulse(0 {vdd} 0    5n 5n 0.495u 4u)
vtx    tx_drv  0 pulse(0 {vdd} 1.1u 5n 5n 0.495u 4u)
rsel   sel_drv sel 1k
rrst   rst_drv rst 1k
rtx    tx_drv  tx  1k

* ---------------------------------------------------------------------------
* Photodiode charge, a 0.25 V column step in every row
* ---------------------------------------------------------------------------
.param q_row = {col_fc_per_v * 0.25}
ipd_hit   pd_hit   0 pulse(0 {q_row * 1e-15 / 0.3u} 1.2u 5n 5n 0.295u 4u)
ipd_clean pd_clean 0 pulse(0 {q_row * 1e-15 / 0.3u} 1.2u 5n 5n 0.295u 4u)

* ---------------------------------------------------------------------------
* Two columns, one with its line pulled to 0 V for the second row
* ---------------------------------------------------------------------------

* A dead or saturated pixel in row 1 (4 to 8 us) is a 1 kOhm bench switch
* from col to ground, closed for the whole row.
xhit   sel rst tx pd_hit   vdda col_hit   pixel_column
xclean sel rst tx pd_clean vdda col_clean pixel_column
vdead  dead 0 pulse(0 1 4u 5n 5n 3.995u 100u)
sdead  col_hit 0 dead 0 dead_switch
.model dead_switch sw vt=0.5 vh=0 ron=1k roff=1e12

.save v(col_hit) v(col_clean) v(xhit.xsink.gmir) v(xclean.xsink.gmir)
.tran 2n 16u

.control
set num_threads=1
run

* ---------------------------------------------------------------------------
* Gate deviation and the next two rows
* ---------------------------------------------------------------------------

* The gate is read against the clean twin, from the next row's reset sample
* to its end. Each row is read as its column reset level at
* 1.0 us (phi1 ends) less its signal level at 3.8 us (sample_sig).
let gate_mv   = 1e3 * (v(xhit.xsink.gmir) - v(xclean.xsink.gmir))
let gate_abs  = abs(gate_mv)
let gate_low  = 1
let gate_high = -1
let gate_end  = -1
let twin_abs  = -1
meas tran gate_low  min gate_mv  from=4.1u to=7.9u
meas tran gate_high max gate_abs from=9u   to=12u
meas tran gate_end  find gate_mv at=12u
meas tran twin_abs  max gate_abs from=0.5u to=3.9u

foreach row 2 3
  let start = 4u * $row
  let at_reset  = start + 1.0u
  let at_signal = start + 3.8u
  foreach column hit clean
    let reset_$column  = -1
    let signal_$column = -1
    meas tran reset_$column  find v(col_$column) at=$&at_reset
    meas tran signal_$column find v(col_$column) at=$&at_signal
    if reset_$column < 0 or signal_$column < 0
      echo "sink_defect: a column level of row $row failed"
      quit 1
    end
  end
  let step_clean = reset_clean - signal_clean
  if step_clean < 0.1
    echo "sink_defect: the clean column steps only $&step_clean V in row $row"
    quit 1
  end
  let error_row_$row = 1e3 * ((reset_hit - signal_hit) - step_clean)
end

if gate_low > 0 or gate_high < 0 or twin_abs < 0 or twin_abs > 1e-3
  echo "sink_defect: a gate measure failed, or the twins differ before the dead row"
  quit 1
end

let next_row_error_mv  = abs(error_row_2)
let third_row_error_mv = abs(error_row_3)
echo "gate_drop_mv = $&gate_low"
echo "gate_after_mv = $&gate_high"
echo "gate_row_end_mv = $&gate_end"
echo "next_row_error_mv = $&next_row_error_mv"
echo "third_row_error_mv = $&third_row_error_mv"
.endc
.end
