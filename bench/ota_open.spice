ota_open - open-loop gain, GBW and phase margin of the OTA
* ============================================================================
* ota_open.spice  -  OTA open loop at three output levels
* ============================================================================

* ---------------------------------------------------------------------------
* Supplies and bias. ibias has its own source, so vdda carries the OTA alone.
* ---------------------------------------------------------------------------
vdda     vdda     0 {vdd}
vbias    vbias    0 {vdd}
iibias   vbias    ibias 1u
vinp     inp      0 0.45

* ---------------------------------------------------------------------------
* DC loop through the inductor, AC drive at inn through the large capacitor.
* The inductor must stay far above the boosted output resistance (near
* 0.4 GOhm) at 1 Hz, so it is 1 TH.
* ---------------------------------------------------------------------------
xdut     inn inp out ibias vbp vdda 0 ota
lclose   out      fb    1e12
vlevel   fb       inn   dc 0
cdrive   inn      drive 1
vdrive   drive    0     dc 0 ac 1
cload    out      0     0.3p

.save v(out) i(vdda)

.control
set num_threads=1

* Out at 0.45, 0.95 and 1.45 V; GBW and margin are the worst of the three
set gbw_worst = 1e30
set pm_worst  = 1e30
set first = 1
foreach level 0 0.5 1.0
  alter vlevel dc = $level

  * Operating point, checked because a failed one goes on silently
  op
  let out_error = v(out) - 0.45 - $level
  if abs(out_error) > 5m
    echo "ota_open: .op leaves out $&out_error V from its level"
    quit 1
  end
  if $first = 1
    let supply = -i(vdda) * 1e6
    echo supply_ua = $&supply
  end

  * Open loop, gain from inn to out
  ac dec 20 1 1g
  let gain = -v(out)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  let a0 = -1
  let ugf = -1
  let phu = 0
  meas ac a0 find gain_db at=1
  meas ac ugf when gain_db=0
  meas ac phu find phase at=ugf
  if a0 < 0 or ugf < 1e6 or phu > -1
    echo "ota_open: a measure failed at level $level"
    quit 1
  end
  let out_level = 0.45 + $level
  echo open loop with out at $&out_level V
  echo a0_db = $&a0
  let gbw = ugf / 1e6
  let pm = 180 + phu
  if gbw < $gbw_worst
    set gbw_worst = "$&gbw"
  end
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
  set first = 0
end
echo gbw_mhz = $gbw_worst
echo pm_deg = $pm_worst
.endc
.end
