clock_driver - early lead, phase overlap, decode, supply current, flip margin
* ============================================================================
* clock_driver.spice  -  testbench of the level-shifting clock driver
* ============================================================================

.param col_level  = 2.0
.param vref_level = 0.45

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvdda vdda 0 {vdd}
vvddl vddl 0 {vdd_logic}

* ----------------------------------------------------------------------------
* Sequencer requests at vddl, 2 ns edges through 1 kOhm
* ----------------------------------------------------------------------------

* One row, then phi1 and phi2 requested together (both edges shared), then
* phi1 requested inside phi2, then the gain codes 01, 10 and 11.
vphi1  phi1_s  0 pwl(0 0  100n 0  102n {vdd_logic}  1100n {vdd_logic}  1102n 0
+                       4300n 0 4302n {vdd_logic}  4500n {vdd_logic}  4502n 0
+                       4800n 0 4802n {vdd_logic}  5000n {vdd_logic}  5002n 0)
vphi2  phi2_s  0 pwl(0 0 1900n 0 1902n {vdd_logic}  4050n {vdd_logic}  4052n 0
+                       4300n 0 4302n {vdd_logic}  4500n {vdd_logic}  4502n 0
+                       4700n 0 4702n {vdd_logic}  5100n {vdd_logic}  5102n 0)
vgain1 gain1_s 0 pwl(0 0 5400n 0 5402n {vdd_logic})
vgain0 gain0_s 0 pwl(0 0 5200n 0 5202n {vdd_logic}  5400n {vdd_logic}  5402n 0
+                       5600n 0 5602n {vdd_logic})

rphi1  phi1_s  phi1  1k
rphi2  phi2_s  phi2  1k
rgain1 gain1_s gain1 1k
rgain0 gain0_s gain0 1k

* ----------------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------------

xdut phi1 phi2 gain1 gain0 phi1e phi1e_b sin sin_b selb selb_b selcd selcd_b
+    vddl vdda 0 clock_driver

* ----------------------------------------------------------------------------
* Switch gates as in sc_switches, channels held at their levels
* ----------------------------------------------------------------------------

vcol  col  0 {col_level}
vsum  sum  0 {vref_level}

* S_rst and its dummy
xl_rst   sum phi1e   sum 0    sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl_rstd  sum phi1e_b sum 0    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S_in
xl_inn   col sin     col 0    sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1
+        ad=0.87 as=0.87 pd=6.58 ps=6.58
xl_inp   col sin_b   col vdda sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1
+        ad=1.74 as=1.74 pd=12.58 ps=12.58

* C2b select and short
xl_sbn   sum selb    sum 0    sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_sbp   sum selb_b  sum vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_zb    sum selb_b  sum 0    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* C2c and C2d selects and shorts
xl_scn   sum selcd   sum 0    sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_sdn   sum selcd   sum 0    sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_scp   sum selcd_b sum vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_sdp   sum selcd_b sum vdda sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
xl_zc    sum selcd_b sum 0    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl_zd    sum selcd_b sum 0    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire estimates of the column level
cw_phi1e   phi1e   0 8f
cw_phi1e_b phi1e_b 0 8f
cw_sin     sin     0 10f
cw_sin_b   sin_b   0 10f
cw_selb    selb    0 8f
cw_selb_b  selb_b  0 8f
cw_selcd   selcd   0 8f
cw_selcd_b selcd_b 0 8f

* ----------------------------------------------------------------------------
* Second driver for the flip test
* ----------------------------------------------------------------------------

* Every input rises slowly from 0 to vddl. Each shifter's pull-down gate is
* the input itself, and the level at which its output node crosses vdda/2
* is the lowest input level that still flips it. At the crossing a ramp
* twice as fast moves that level by under 1 %. Its own supplies keep it out
* of the supply current.
vflip_vdda flip_vdda 0 {vdd}
vflip_vddl flip_vddl 0 {vdd_logic}
vflip_in   flip_in   0 pwl(0 0 200n 0 5200n {vdd_logic})
xflip flip_in flip_in flip_in flip_in flip_phi1e flip_phi1e_b flip_sin flip_sin_b
+     flip_selb flip_selb_b flip_selcd flip_selcd_b flip_vddl flip_vdda 0
+     clock_driver

* ----------------------------------------------------------------------------
* Third driver, powered up with vddl absent
* ----------------------------------------------------------------------------

* vdda ramps from 0 in 1 us while vddl and every input stay at 0, as before
* the logic supply comes up. Its own supplies give its current alone.
vrest_vdda rest_vdda 0 pwl(0 0 1u {vdd})
vrest_vddl rest_vddl 0 0
xrest 0 0 0 0 rest_phi1e rest_phi1e_b rest_sin rest_sin_b rest_selb rest_selb_b
+     rest_selcd rest_selcd_b rest_vddl rest_vdda 0 clock_driver

.control
set num_threads=1
save vdda vddl phi1e phi1e_b sin sin_b selb selb_b selcd selcd_b phi2_s
+    i(vvdda) i(vvddl) flip_in xflip.phi1_hv_b xflip.phi2_hv_b
+    xflip.gain1_hv_b xflip.gain0_hv_b i(vrest_vdda) rest_phi1e rest_sin rest_selb
+    rest_selcd rest_phi1e_b rest_sin_b rest_selb_b rest_selcd_b
tran 0.1n 5800n 0 0.5n

let failed = 0
let half_analog = 0.5*v(vdda)[0]
let half_logic  = 0.5*v(vddl)[0]

* ----------------------------------------------------------------------------
* Early lead at the end of phi1
* ----------------------------------------------------------------------------

* S_rst is taken as open once phi1e is under 10 % of vdda, and S_in as
* starting to open once sin leaves 90 % or sin_b leaves 10 %.
let low_analog  = 0.1*v(vdda)[0]
let high_analog = 0.9*v(vdda)[0]
let phi1e_off  = -1
let sin_open   = -1
let sin_b_open = -1
meas tran phi1e_off  when v(phi1e)=low_analog  fall=1 > /dev/null
meas tran sin_open   when v(sin)=high_analog   fall=1 > /dev/null
meas tran sin_b_open when v(sin_b)=low_analog  rise=1 > /dev/null
if phi1e_off < 0 | sin_open < 0 | sin_b_open < 0
  echo "error: no end of phi1 on phi1e, sin or sin_b"
  let failed = 1
end
if sin_b_open < sin_open
  let sin_open = sin_b_open
end
let early_lead_ns = (sin_open - phi1e_off)*1e9

* ----------------------------------------------------------------------------
* Overlap of phi1e with phi2
* ----------------------------------------------------------------------------

* Time with phi1e above vdda/2 while phi2 is requested, and while either
* half of S_in is closed again after the row's phi1.
let phi1e_high  = v(phi1e) gt half_analog
let with_phi2   = phi1e_high * (v(phi2_s) gt half_logic)
let sin_closed  = ((v(sin) gt half_analog) + (v(sin_b) lt half_analog)) gt 0
let with_sin    = phi1e_high * sin_closed
let overlap_phi2 = -1
let overlap_sin  = -1
let phi1e_on     = -1
meas tran overlap_phi2 integ with_phi2 from=0 to=5800n > /dev/null
meas tran overlap_sin  integ with_sin  from=$&sin_open to=5800n > /dev/null
meas tran phi1e_on     integ phi1e_high from=0 to=1500n > /dev/null
if overlap_phi2 < 0 | overlap_sin < 0 | phi1e_on < 0
  echo "error: overlap integral failed"
  let failed = 1
end
* The phi1e pulse of the row proves the integral reads a high level.
if phi1e_on < 0.9e-6
  echo "error: phi1e pulse of the row is missing"
  let failed = 1
end
let overlap_ns = (overlap_phi2 + overlap_sin)*1e9

* ----------------------------------------------------------------------------
* Decode and complements
* ----------------------------------------------------------------------------

* Sample times: phi1, hold, phi2, shared request, phi1 inside phi2, then
* codes 01, 10 and 11. Code 00 holds through the first five.
compose check_time values 600n 1500n 3000n 4400n 4900n 5350n 5550n 5750n
compose want_phi1e values 1    0     0     0     0     0     0     0
compose want_sin   values 1    0     1     1     1     0     0     0
compose want_selb  values 1    1     1     1     1     1     0     0
compose want_selcd values 1    1     1     1     1     0     0     0

let decode_errors = 0
let sample = 0
while sample < length(check_time)
  let at_time = check_time[sample]
  let level_phi1e   = -100
  let level_phi1e_b = -100
  let level_sin     = -100
  let level_sin_b   = -100
  let level_selb    = -100
  let level_selb_b  = -100
  let level_selcd   = -100
  let level_selcd_b = -100
  meas tran level_phi1e   find v(phi1e)   at=$&at_time > /dev/null
  meas tran level_phi1e_b find v(phi1e_b) at=$&at_time > /dev/null
  meas tran level_sin     find v(sin)     at=$&at_time > /dev/null
  meas tran level_sin_b   find v(sin_b)   at=$&at_time > /dev/null
  meas tran level_selb    find v(selb)    at=$&at_time > /dev/null
  meas tran level_selb_b  find v(selb_b)  at=$&at_time > /dev/null
  meas tran level_selcd   find v(selcd)   at=$&at_time > /dev/null
  meas tran level_selcd_b find v(selcd_b) at=$&at_time > /dev/null
  let levels = vector(8)
  let levels[0] = level_phi1e
  let levels[1] = level_phi1e_b
  let levels[2] = level_sin
  let levels[3] = level_sin_b
  let levels[4] = level_selb
  let levels[5] = level_selb_b
  let levels[6] = level_selcd
  let levels[7] = level_selcd_b
  if vecmin(levels) < -50
    echo "error: decode sample failed"
    let failed = 1
  end
  let wants = vector(8)
  let wants[0] = want_phi1e[sample]
  let wants[1] = 1 - want_phi1e[sample]
  let wants[2] = want_sin[sample]
  let wants[3] = 1 - want_sin[sample]
  let wants[4] = want_selb[sample]
  let wants[5] = 1 - want_selb[sample]
  let wants[6] = want_selcd[sample]
  let wants[7] = 1 - want_selcd[sample]
* A level counts only within 10 % of its rail.
  let high_ok = levels gt 0.9*v(vdda)[0]
  let low_ok  = levels lt 0.1*v(vdda)[0]
  let right   = wants*high_ok + (1 - wants)*low_ok
  let decode_errors = decode_errors + 8*(1 - mean(right))
  let sample = sample + 1
end

* ----------------------------------------------------------------------------
* Supply current over the row
* ----------------------------------------------------------------------------

let charge_vdda = 0
let charge_vddl = 0
meas tran charge_vdda integ i(vvdda) from=100n to=4100n > /dev/null
meas tran charge_vddl integ i(vvddl) from=100n to=4100n > /dev/null
if charge_vdda = 0 | charge_vddl = 0
  echo "error: supply charge not measured"
  let failed = 1
end
let supply_ua = -1e6*(charge_vdda + charge_vddl)/4u

* ----------------------------------------------------------------------------
* Flip margin
* ----------------------------------------------------------------------------

* The margin is vddl over the highest of the four flip levels. The other
* pull-down of each shifter is the same device, driven by the full vddl
* swing of the input inverter, so it flips at the same level.
let flip_phi1  = -1
let flip_phi2  = -1
let flip_gain1 = -1
let flip_gain0 = -1
meas tran flip_phi1  find v(flip_in) when v(xflip.phi1_hv_b)=half_analog  fall=1 > /dev/null
meas tran flip_phi2  find v(flip_in) when v(xflip.phi2_hv_b)=half_analog  fall=1 > /dev/null
meas tran flip_gain1 find v(flip_in) when v(xflip.gain1_hv_b)=half_analog fall=1 > /dev/null
meas tran flip_gain0 find v(flip_in) when v(xflip.gain0_hv_b)=half_analog fall=1 > /dev/null
if flip_phi1 < 0 | flip_phi2 < 0 | flip_gain1 < 0 | flip_gain0 < 0
  echo "error: a shifter does not flip at vddl"
  let failed = 1
end
let flip_input = flip_phi1
if flip_phi2 > flip_input
  let flip_input = flip_phi2
end
if flip_gain1 > flip_input
  let flip_input = flip_gain1
end
if flip_gain0 > flip_input
  let flip_input = flip_gain0
end
let flip_margin = half_logic*2/flip_input

* ----------------------------------------------------------------------------
* Rest without vddl
* ----------------------------------------------------------------------------

* From 2 us, once vdda is up: the average vdda current, and every gate line
* in its rest (phases off, C2 sections shorted to sum) at the end
let charge_rest = 0
meas tran charge_rest integ i(vrest_vdda) from=2u to=5800n > /dev/null
if charge_rest = 0
  echo "error: rest charge not measured"
  let failed = 1
end
let rest_ua = -1e6*charge_rest/3.8u
let rest_wrong = 0
let end_index = length(time) - 1
foreach gate rest_phi1e rest_sin rest_selb rest_selcd
  if v($gate)[end_index] > low_analog
    let rest_wrong = rest_wrong + 1
  end
end
foreach gate rest_phi1e_b rest_sin_b rest_selb_b rest_selcd_b
  if v($gate)[end_index] < high_analog
    let rest_wrong = rest_wrong + 1
  end
end

echo "early_lead_ns = $&early_lead_ns"
echo "overlap_ns = $&overlap_ns"
echo "decode_errors = $&decode_errors"
echo "supply_ua = $&supply_ua"
echo "flip_margin = $&flip_margin"
echo "rest_ua = $&rest_ua"
echo "rest_wrong = $&rest_wrong"

if failed > 0
  quit 1
end
.endc
.end
