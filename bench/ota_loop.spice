ota_loop - loop gain of the OTA alone in the gain-1 hold
* ============================================================================
* ota_loop.spice  -  OTA loop broken at its input, gain-1 hold
* ============================================================================

.include build/xschem/sc_caps.spice
.include build/xschem/sc_switches.spice
.include build/xschem/buffer.spice

* ---------------------------------------------------------------------------
* Supplies, reference and bias
* ---------------------------------------------------------------------------
vdda     vdda     0 {vdd}
vref     vref_src 0 0.45
rref     vref_src vref 1k
iibias   vdda     ibias 1u

* ---------------------------------------------------------------------------
* OTA, buffer and ADC load
* ---------------------------------------------------------------------------
xota     ota_inn vref out ibias vbp vdda 0 ota
xbuf     out buf_out vbp vdda 0 buffer
cadc     buf_out 0 1p

* ---------------------------------------------------------------------------
* Array and switches held in the gain-1 hold: S_rst and S_in open, every
* C2 section selected, C1 floating on cin
* ---------------------------------------------------------------------------
xcaps    cin sum out c2b c2c c2d 0 sc_caps
xsw      col cin sum out c2b c2c c2d phi1e phi1e_b sin sin_b selb selb_b
+        selcd selcd_b vdda 0 sc_switches

vlow     low      0 0
vhigh    high     0 {vdd}
rphi1e   low  phi1e   1k
rphi1e_b high phi1e_b 1k
rsin     low  sin     1k
rsin_b   high sin_b   1k
rselb    high selb    1k
rselb_b  low  selb_b  1k
rselcd   high selcd   1k
rselcd_b low  selcd_b 1k

* column line behind S_in
vcol     col_src  0 2.0
rcol     col_src  col 1k
ccol     col      0 2p

* ---------------------------------------------------------------------------
* Estimated loads of the wires between blocks, as in the column
* ---------------------------------------------------------------------------
cw_col     col     0 20f
cw_cin     cin     0 15f
cw_sum     sum     0 10f
cw_ota_out out     0 25f
cw_c2b     c2b     0 5f
cw_c2c     c2c     0 5f
cw_c2d     c2d     0 5f
cw_out     buf_out 0 20f
cw_vbp     vbp     0 10f

* ---------------------------------------------------------------------------
* Loop break at the OTA gate. The inductor closes the loop for DC only,
* because sum has no DC path in the hold.
* ---------------------------------------------------------------------------
.param inject_v = 1
.param inject_i = 0
vinj     ota_inn  sum  dc 0 ac {inject_v}
iinj     0        sum  dc 0 ac {inject_i}
lclose   out      sum  1Meg

.save v(sum) v(ota_inn) v(vref) i(vinj)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let sum_error = v(sum) - v(vref)
if abs(sum_error) > 10m
  echo "ota_loop: .op leaves sum $&sum_error V from vref"
  quit 1
end

* Voltage and current injection, combined into the loop gain
ac dec 40 1 2g
let tv = -v(sum) / v(ota_inn)
alterparam inject_v = 0
alterparam inject_i = 1
reset
ac dec 40 1 2g
let ix = -i(vinj)
let ti = (1 - ix) / ix
let tl = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let re_hold1 = real(tl)
let im_hold1 = imag(tl)
wrdata loop_hold1 re_hold1 im_hold1
.endc
.end
