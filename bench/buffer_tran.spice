buffer_tran - buffer level shift, gain and 1 V step settling
* ============================================================================
* buffer_tran.spice  -  steps through 1k into the 1 pF ADC load
* ============================================================================

* ---------------------------------------------------------------------------
* Supplies. The buffer has its own vdda source for its current.
* ---------------------------------------------------------------------------
vdda     vdda     0 {vdd}
vbufdd   vbufdd   0 {vdd}
iibias   vdda     ibias 1u
vref     inp      0 0.45

* ---------------------------------------------------------------------------
* OTA as a follower, only for its vbp
* ---------------------------------------------------------------------------
xota     oout inp oout ibias vbp vdda 0 ota
cota     oout 0 1.3p

* ---------------------------------------------------------------------------
* Input steps with 5 ns edges: up 1 V, down 1 V, to mid scale, then 10 mV
* ---------------------------------------------------------------------------
vin      in_src   0 pwl(0 0.45 1u 0.45 1.005u 1.45 3u 1.45 3.005u 0.45
+                       5u 0.45 5.005u 0.95 6.5u 0.95 6.505u 0.96)
rin      in_src   in 1k
xbuf     in out vbp vbufdd 0 buffer
cadc     out 0 1p

.save v(in) v(out) v(vbufdd) i(vbufdd)

.control
set num_threads=1
tran 0.2n 7u

* Settled levels
meas tran low   find v(out) at=0.99u
meas tran high  find v(out) at=2.99u
meas tran low_in  find v(in) at=0.99u
meas tran high_in find v(in) at=2.99u
meas tran low2  find v(out) at=4.99u
meas tran mid   find v(out) at=6.49u
meas tran mid_in find v(in) at=6.49u
meas tran top   find v(vbufdd) at=2.99u
meas tran small find v(out) at=6.99u
meas tran idd avg i(vbufdd) from=0.5u to=0.99u

* Settling to 0.1% of the 1 V step, rising and falling
let band_up   = abs(v(out) - high) - 1m
let band_down = abs(v(out) - low2) - 1m
let t_up = -1
let t_down = -1
meas tran t_up   when band_up=0   cross=last from=1u to=2.99u
meas tran t_down when band_down=0 cross=last from=3u to=4.99u

* Small-signal time constant from a 10 mV step, timed from mid-edge
let small_63 = mid + 0.632 * (small - mid)
let t_small = -1
meas tran t_small when v(out)=small_63 rise=1 from=6.5u
if t_up < 0 or t_down < 0 or t_small < 0
  echo "buffer_tran: output never settles within 0.1%"
  quit 1
end
let settle_up   = (t_up - 1u) * 1e9
let settle_down = (t_down - 3u) * 1e9
let settle = settle_up
if settle_down > settle_up
  let settle = settle_down
end

let tau = (t_small - 6.5025u) * 1e9
let shift = mid - mid_in
let gain = (high - low) / (high_in - low_in)
let supply = -idd * 1e6
let headroom = top - high
echo shift_v = $&shift
echo gain = $&gain
echo settle_ns = $&settle
echo tau_ns = $&tau
echo supply_ua = $&supply
echo headroom_v = $&headroom
.endc
.end
