caps - effective C1 and C2 of the array at each gain, sections switched as in the column
* ============================================================================
* caps.spice  -  array gain ratios with the sections in their gain state
* ============================================================================

.param sum_level    = 0.45
.param input_level  = 2.1
.param output_level = 0.95
.param r_on         = 1k
.param r_off        = 1T

* ---------------------------------------------------------------------------
* One measurement: the array in one gain state, cin or ota_out driven
* ---------------------------------------------------------------------------

* Sum is held at vref through 1k, so top-plate parasitics to ground carry
* no current into the measurement, as at the virtual ground of the OTA.
* A section sel_X = 1 is switched onto ota_out, else onto sum.
.subckt caps_probe hold vdda cin_ac=0 out_ac=0 sel_b=0 sel_c=0 sel_d=0
xarray cin sum ota_out c2b c2c c2d 0 sc_caps
rsum   sum hold {r_on}

* OTA input device on sum, biased from vdda
xmin   fold sum tail tail sky130_fd_pr__pfet_g5v0d10v5 L=1 W=48 nf=1
+      ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
rtail  vdda tail 150k
rfold  fold 0 20k

* input and output drivers, 1k each
vcin   cin_src  0 dc {input_level}  ac {cin_ac}
rcin   cin_src  cin     {r_on}
vota   ota_src  0 dc {output_level} ac {out_ac}
rota   ota_src  ota_out {r_on}

* section switches
rb_out c2b ota_out {sel_b > 0.5 ? r_on : r_off}
rb_sum c2b sum     {sel_b > 0.5 ? r_off : r_on}
rc_out c2c ota_out {sel_c > 0.5 ? r_on : r_off}
rc_sum c2c sum     {sel_c > 0.5 ? r_off : r_on}
rd_out c2d ota_out {sel_d > 0.5 ? r_on : r_off}
rd_sum c2d sum     {sel_d > 0.5 ? r_off : r_on}
.ends caps_probe

* ---------------------------------------------------------------------------
* Supplies and the six measurements
* ---------------------------------------------------------------------------
vdda      vdda     0 {vdd}
vhold_i8  hold_i8  0 {sum_level}
vhold_o8  hold_o8  0 {sum_level}
vhold_i4  hold_i4  0 {sum_level}
vhold_o4  hold_o4  0 {sum_level}
vhold_i1  hold_i1  0 {sum_level}
vhold_o1  hold_o1  0 {sum_level}

xi8       hold_i8  vdda caps_probe cin_ac=1
xo8       hold_o8  vdda caps_probe out_ac=1
xi4       hold_i4  vdda caps_probe cin_ac=1 sel_b=1
xo4       hold_o4  vdda caps_probe out_ac=1 sel_b=1
xi1       hold_i1  vdda caps_probe cin_ac=1 sel_b=1 sel_c=1 sel_d=1
xo1       hold_o1  vdda caps_probe out_ac=1 sel_b=1 sel_c=1 sel_d=1

.save i(vhold_i8) i(vhold_o8) i(vhold_i4) i(vhold_o4) i(vhold_i1) i(vhold_o1)
.save v(xi8.cin) v(xi8.sum) v(xo8.ota_out) v(xo8.sum)
.save v(xi4.cin) v(xi4.sum) v(xo4.ota_out) v(xo4.sum)
.save v(xi1.cin) v(xi1.sum) v(xo1.ota_out) v(xo1.sum)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 1 1k 100k

* admittance from the driven node into sum, per gain
let y_c1_g8 = i(vhold_i8) / (v(xi8.cin)     - v(xi8.sum))
let y_c2_g8 = i(vhold_o8) / (v(xo8.ota_out) - v(xo8.sum))
let y_c1_g4 = i(vhold_i4) / (v(xi4.cin)     - v(xi4.sum))
let y_c2_g4 = i(vhold_o4) / (v(xo4.ota_out) - v(xo4.sum))
let y_c1_g1 = i(vhold_i1) / (v(xi1.cin)     - v(xi1.sum))
let y_c2_g1 = i(vhold_o1) / (v(xo1.ota_out) - v(xo1.sum))
let re_c1_g8 = real(y_c1_g8)
let im_c1_g8 = imag(y_c1_g8)
let re_c2_g8 = real(y_c2_g8)
let im_c2_g8 = imag(y_c2_g8)
let re_c1_g4 = real(y_c1_g4)
let im_c1_g4 = imag(y_c1_g4)
let re_c2_g4 = real(y_c2_g4)
let im_c2_g4 = imag(y_c2_g4)
let re_c1_g1 = real(y_c1_g1)
let im_c1_g1 = imag(y_c1_g1)
let re_c2_g1 = real(y_c2_g1)
let im_c2_g1 = imag(y_c2_g1)
wrdata caps.dat re_c1_g8 im_c1_g8 re_c2_g8 im_c2_g8 re_c1_g4 im_c1_g4 re_c2_g4 im_c2_g4 re_c1_g1 im_c1_g1 re_c2_g1 im_c2_g1
.endc
.end
