startup - OTA bias and output settle after vdda ramps from 0 V
* ============================================================================
* startup.spice  -  vdda ramp from 0 V, no operating point
* ============================================================================

* ---------------------------------------------------------------------------
* Supply ramp, bias current and reference
* ---------------------------------------------------------------------------
vdda     vdda     0 pwl(0 0 1u {vdd})
iibias   vdda     ibias 1u
vref     vref_src 0 0.45
rref     vref_src inp 1k

* ---------------------------------------------------------------------------
* OTA in unity feedback with C1 and Cload, buffer into the ADC load
* ---------------------------------------------------------------------------
xota     out inp out ibias vbp vdda 0 ota
c1       out 0 1p
cload    out 0 0.35p
xbuf     out bout vbp vdda 0 buffer
cadc     bout 0 1p

.save v(vdda) v(vbp) v(xota.vcp) v(xota.vcn) v(xota.g4) v(out)

.control
set num_threads=1
tran 5n 20u uic

* Each node must end within 1% of its value at 20 us and stay there. The
* last crossing of that band, less the 1 us ramp, is the start-up time.
set worst = 0
foreach node vbp xota.vcp xota.vcn xota.g4 out
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let band = abs(wave - final) - 0.01 * abs(final)
  let band_exit = -1
  meas tran band_exit when band=0 cross=last
  if band_exit < 0
    echo "startup: $node never enters its band"
    quit 1
  end
  let settle = (band_exit - 1u) * 1e6
  if settle > $worst
    set worst = "$&settle"
  end
end

* A dead bias loop also settles, at the wrong levels
let vcp_drop = v(vdda)[length(time) - 1] - v(xota.vcp)[length(time) - 1]
let vcn_end = v(xota.vcn)[length(time) - 1]
let out_end = v(out)[length(time) - 1]
if vcp_drop < 1.1 or vcn_end < 0.9 or abs(out_end - 0.45) > 20m
  echo "startup: bias stuck, vdda - vcp $&vcp_drop V, vcn $&vcn_end V, out $&out_end V"
  quit 1
end
if $worst > 15
  echo "startup: still moving after 16 us"
  quit 1
end
echo time_us = $worst
.endc
.end
