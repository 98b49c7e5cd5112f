psrr - analog supply rejection at 100 kHz, phi2, gain 8, input referred
* ============================================================================
* psrr.spice  -  vdda to out against col to out, phi2 at gain 8
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/fixture.spice

* ---------------------------------------------------------------------------
* Static phi2 at gain 8
* ---------------------------------------------------------------------------
.param cfg_phi1 = 0
.param cfg_phi2 = 1
.param cfg_gain1 = 1
.param cfg_gain0 = 0
.include bench/static.spice

* The inductor gives sum its DC path, and is large so that its resonance
* with C2 stays below 1 kHz.
xcol   vdda 0 vddl col_in vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+      column_core
vcol   col_in col dc 0 ac 0
lclose ota_out sum 1Meg

.control
set num_threads=1
op
let sum_error = v(sum) - v(vref)
if abs(sum_error) > 10m
  echo "psrr: .op leaves sum $&sum_error V from vref"
  quit 1
end
alter @vdda[acmag] = 1
ac lin 1 100k 100k
let supply_gain = abs(v(out))
set supply_gain = $&supply_gain
alter @vdda[acmag] = 0
alter @vcol[acmag] = 1
ac lin 1 100k 100k
let signal_gain = abs(v(out) / v(col_in))
if $supply_gain <= 0
  echo "psrr: no supply transfer"
  quit 1
end
let rejection_db = 20 * log10(signal_gain / $supply_gain)
echo "signal_gain = $&signal_gain"
echo "rejection_db = $&rejection_db"
.endc
.end
