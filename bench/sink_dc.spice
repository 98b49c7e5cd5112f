sink_dc - column sink current, floor, output resistance and gate filter
* ============================================================================
* sink_dc.spice  -  DC and gate-filter testbench of the column sink
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, reference current and column
* ----------------------------------------------------------------------------

vvdda  vdda  0 {vdd}
iisink vdda  isink dc 1u ac 1
vcol   col   0 1.5

xdut   col isink vdda 0 sink

.save i(vcol) i(vvdda)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Cascode bias current drawn from vdda, reference excluded
* ----------------------------------------------------------------------------
op
let bias_ua = -i(vvdda) * 1e6 - 1
echo "bias_ua = $&bias_ua"

* ----------------------------------------------------------------------------
* Column sweep
* ----------------------------------------------------------------------------
dc vcol 0 2.6 5m
let isink_ua = -i(vcol) * 1e6

let sink_at  = -1
let sink_hi  = -1
let sink_lo  = -1
let floor_at = -1
meas dc sink_at find isink_ua at=1.5
meas dc sink_hi find isink_ua at=1.6
meas dc sink_lo find isink_ua at=1.4
let knee_ua = 0.99 * sink_at
meas dc floor_at when isink_ua=knee_ua cross=1

if sink_at <= 0 or sink_hi <= 0 or sink_lo <= 0 or floor_at < 0
  echo "sink_dc: a measure of the column sweep failed"
  quit 1
end

let sink_ua   = sink_at
let floor_v   = floor_at
let rout_mohm = 0.2 / (sink_hi - sink_lo)
echo "sink_ua = $&sink_ua"
echo "floor_v = $&floor_v"
echo "rout_mohm = $&rout_mohm"

* ----------------------------------------------------------------------------
* Mirror gate filter, reference current to column current
* ----------------------------------------------------------------------------
ac dec 50 100 10meg
let gain     = mag(i(vcol))
let gain_dc  = gain[0]
let gain_3db = gain_dc / sqrt(2)

let f3db_at = -1
meas ac f3db_at when gain=gain_3db fall=1

if f3db_at <= 0
  echo "sink_dc: the mirror gate corner was not found"
  quit 1
end

let f3db_khz = f3db_at / 1e3
echo "mirror_gain = $&gain_dc"
echo "f3db_khz = $&f3db_khz"
.endc
.end
