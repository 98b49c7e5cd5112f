stability - OTA loop gain in every switch configuration
* ============================================================================
* stability.spice  -  loop broken at the OTA input, phi1, hold and phi2
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/supplies.spice
.include bench/fixture.spice

* ---------------------------------------------------------------------------
* Static phase and gain levels, set for each configuration
* ---------------------------------------------------------------------------
.param cfg_phi1 = 1
.param cfg_phi2 = 0
.param cfg_gain1 = 0
.param cfg_gain0 = 0
.include bench/static.spice

* ---------------------------------------------------------------------------
* Loop break at the OTA gate. The inductor closes the loop for DC only,
* because sum has no DC path in the hold and in phi2.
* ---------------------------------------------------------------------------
.param inject_v = 1
.param inject_i = 0
xcol   vdda 0 vddl col vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum ota_inn
+      column_core
vinj   ota_inn sum  dc 0 ac {inject_v}
iinj   0       sum  dc 0 ac {inject_i}
lclose ota_out sum  1Meg

.save v(sum) v(ota_inn) v(vref) i(vinj)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose phase1 values 1 0 0 0 0 0
compose phase2 values 0 0 0 1 1 1
compose code1  values 0 0 1 0 0 1
compose code0  values 0 0 0 0 1 0
set names = ( phi1 hold1 hold8 phi2g1 phi2g4 phi2g8 )
let k = 0

* Every plot but const goes at each pass, so the two runs are ac1 and ac2.
foreach name $names
  destroy all
  let p1 = phase1[k]
  let p2 = phase2[k]
  let g1 = code1[k]
  let g0 = code0[k]
  alterparam cfg_phi1  = $&p1
  alterparam cfg_phi2  = $&p2
  alterparam cfg_gain1 = $&g1
  alterparam cfg_gain0 = $&g0
  alterparam inject_v = 1
  alterparam inject_i = 0
  reset
  op
  let sum_error = v(sum) - v(vref)
  if abs(sum_error) > 10m
    echo "stability: .op leaves sum $&sum_error V from vref in $name"
    quit 1
  end
  ac dec 40 1 2g
  let tv = -v(sum) / v(ota_inn)
  alterparam inject_v = 0
  alterparam inject_i = 1
  reset
  ac dec 40 1 2g
  let ix = -i(vinj)
  let ti = (1 - ix) / ix
  let tl = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
  let re_$name = real(tl)
  let im_$name = imag(tl)
  wrdata loop_$name re_$name im_$name
  setplot const
  let k = k + 1
end
.endc
.end
