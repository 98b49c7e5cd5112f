caps - capacitance of each bottom-plate group into a held summing node
* ============================================================================
* caps.spice  -  array groups driven in turn, current into sum at vref
* ============================================================================

.param sum_level    = 0.45
.param input_level  = 2.1
.param output_level = 0.95

* ---------------------------------------------------------------------------
* One measurement: the array with a single group driven
* ---------------------------------------------------------------------------

* Sum is held at vref through 1k, so top-plate parasitics to ground carry
* no current into the measurement, as at the virtual ground of the OTA.
.subckt caps_probe hold vdda cin_ac=0 a_ac=0 b_ac=0 c_ac=0 d_ac=0
xarray cin sum ota_out c2b c2c c2d 0 sc_caps
rsum   sum hold 1k

* OTA input device on sum, biased from vdda
xmin   fold sum tail tail sky130_fd_pr__pfet_g5v0d10v5 L=1 W=48 nf=1
+      ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
rtail  vdda tail 150k
rfold  fold 0 20k

* bottom-plate drivers, 1k each
vcin   cin_src  0 dc {input_level}  ac {cin_ac}
rcin   cin_src  cin     1k
vota   ota_src  0 dc {output_level} ac {a_ac}
rota   ota_src  ota_out 1k
vc2b   c2b_src  0 dc {output_level} ac {b_ac}
rc2b   c2b_src  c2b     1k
vc2c   c2c_src  0 dc {output_level} ac {c_ac}
rc2c   c2c_src  c2c     1k
vc2d   c2d_src  0 dc {output_level} ac {d_ac}
rc2d   c2d_src  c2d     1k
.ends caps_probe

* ---------------------------------------------------------------------------
* Supplies and the five measurements
* ---------------------------------------------------------------------------
vdda         vdda         0 {vdd}
vhold_cin    hold_cin     0 {sum_level}
vhold_ota    hold_ota     0 {sum_level}
vhold_c2b    hold_c2b     0 {sum_level}
vhold_c2c    hold_c2c     0 {sum_level}
vhold_c2d    hold_c2d     0 {sum_level}

xp_cin       hold_cin     vdda caps_probe cin_ac=1
xp_ota       hold_ota     vdda caps_probe a_ac=1
xp_c2b       hold_c2b     vdda caps_probe b_ac=1
xp_c2c       hold_c2c     vdda caps_probe c_ac=1
xp_c2d       hold_c2d     vdda caps_probe d_ac=1

.save i(vhold_cin) i(vhold_ota) i(vhold_c2b) i(vhold_c2c) i(vhold_c2d)
.save v(xp_cin.cin) v(xp_cin.sum) v(xp_ota.ota_out) v(xp_ota.sum)
.save v(xp_c2b.c2b) v(xp_c2b.sum) v(xp_c2c.c2c) v(xp_c2c.sum)
.save v(xp_c2d.c2d) v(xp_c2d.sum)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 1 1k 100k

* admittance from each driven plate into sum
let y_cin = i(vhold_cin) / (v(xp_cin.cin)     - v(xp_cin.sum))
let y_ota = i(vhold_ota) / (v(xp_ota.ota_out) - v(xp_ota.sum))
let y_c2b = i(vhold_c2b) / (v(xp_c2b.c2b)     - v(xp_c2b.sum))
let y_c2c = i(vhold_c2c) / (v(xp_c2c.c2c)     - v(xp_c2c.sum))
let y_c2d = i(vhold_c2d) / (v(xp_c2d.c2d)     - v(xp_c2d.sum))
let re_cin = real(y_cin)
let im_cin = imag(y_cin)
let re_ota_out = real(y_ota)
let im_ota_out = imag(y_ota)
let re_c2b = real(y_c2b)
let im_c2b = imag(y_c2b)
let re_c2c = real(y_c2c)
let im_c2c = imag(y_c2c)
let re_c2d = real(y_c2d)
let im_c2d = imag(y_c2d)
wrdata caps.dat re_cin im_cin re_ota_out im_ota_out re_c2b im_c2b re_c2c im_c2c re_c2d im_c2d
.endc
.end
