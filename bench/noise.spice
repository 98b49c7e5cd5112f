noise - input-referred noise at gain 8, estimate from .noise plus kT/C
* ============================================================================
* noise.spice  -  noise spectra in phi1 and phi2, caps and temperature
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/supplies.spice
.include bench/fixture.spice

* ---------------------------------------------------------------------------
* Static phases, gain 8
* ---------------------------------------------------------------------------
.param cfg_phi1 = 1
.param cfg_phi2 = 0
.param cfg_gain1 = 1
.param cfg_gain0 = 0
.include bench/static.spice

* ---------------------------------------------------------------------------
* Column under test
* ---------------------------------------------------------------------------

* vcol carries the signal for the mid-band gain. The inductor gives sum its
* DC path, and is large so that its resonance with C2 stays below 1 kHz.
xcol   vdda 0 vddl col_in vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+      column_core
vcol   col_in col dc 0 ac 1
lclose ota_out sum 1Meg

* ---------------------------------------------------------------------------
* Capacitor and temperature probes
* ---------------------------------------------------------------------------

* Two more sc_caps, alone, give C1 and C2 at this corner from the currents
* into their summing nodes.
xprobe1 p1_cin p1_sum 0 0 0 0 0 sc_caps
vp1_cin p1_cin 0 dc 0 ac 1
vp1_sum p1_sum 0 dc 0
xprobe2 0 p2_sum p2_out 0 0 0 0 sc_caps
vp2_out p2_out 0 dc 0 ac 1
vp2_sum p2_sum 0 dc 0
btemp  temp_c 0 v = temper
rtemp  temp_c 0 1k

.control
set num_threads=1
set filetype=ascii

* Phase 1: OTA in unity feedback, noise at sum
op
let sum_error = v(sum) - v(vref)
if abs(sum_error) > 10m
  echo "noise: .op leaves sum $&sum_error V from vref in phi1"
  quit 1
end
let temperature = v(temp_c)
echo "temp_c $&temperature" > noise_info.txt
noise v(sum) vcol dec 20 10 2g 1
setplot noise1
write noise_phi1.raw

* Plot names restart only once every plot is gone
destroy all

* Phase 2 at gain 8: noise at the buffer output
alterparam cfg_phi1 = 0
alterparam cfg_phi2 = 1
reset
op
let sum_error = v(sum) - v(vref)
if abs(sum_error) > 10m
  echo "noise: .op leaves sum $&sum_error V from vref in phi2"
  quit 1
end
noise v(out) vcol dec 20 10 2g 1
setplot noise1
write noise_phi2.raw

* Mid-band gain from col to out, and the capacitors
ac lin 1 100k 100k
let gain_midband = abs(v(out) / v(col_in))
let c1_f = abs(i(vp1_sum)) / (2 * pi * 100k)
let c2_f = abs(i(vp2_sum)) / (2 * pi * 100k)
echo "c1_f $&c1_f" >> noise_info.txt
echo "c2_f $&c2_f" >> noise_info.txt
echo "gain_midband $&gain_midband" >> noise_info.txt
echo "gain_midband = $&gain_midband"
.endc
.end
