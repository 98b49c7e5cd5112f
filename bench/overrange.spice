overrange - hot, dead and stuck-high pixel rows and the row after them at gain 8
* ============================================================================
* overrange.spice  -  defect rows, lowest sum and the next row's error
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/supplies.spice

* ---------------------------------------------------------------------------
* References, biases, pixel, column line and ADC load
* ---------------------------------------------------------------------------

* The pixel supply sits 1 V under vdda, so that RST, its gate at vdda, resets
* fd hard. A soft reset can only raise fd, and the follower's gate charge,
* pushed onto fd when col comes back from a defect level, would then stay
* into the next row as a reset lag of the bench pixel.
vpix     vpix     0 {vdd - 1.0}
vref     vref_src 0 0.45
rref     vref_src vref 1k
iisink   vdda     isink 1u
iibias   vdda     ibias 1u
xpix     px sel rst tx pd vpix 0 pixel
xline    px col 0 colline
cadc     out 0 1p

* ---------------------------------------------------------------------------
* Run selection
* ---------------------------------------------------------------------------

* mode 0 is the reference, with row 1 a dark row. Modes 1 to 3 pull the
* column through 1 kOhm in row 1: hot (0 V from the transfer on), dead (0 V
* in both samples) and stuck high (vdda - 0.3 V in both samples).
.param mode     = 0
.param row1     = 4.2u
.param row2     = 8.2u
.param pull_on  = {mode == 1 ? row1 + 1.1u : row1}
.param pull_off = {row1 + 3.95u}
.param pull     = {mode == 0 ? 0 : 1}
.param pull_v   = {mode == 3 ? vdd - 0.3 : 0}

* With hold at 1, a bench capacitor holds the sink's mirror gate at its
* operating point, so that a run shows the next row without the sink's drift.
.param hold     = 0

* ---------------------------------------------------------------------------
* Phase requests and pixel lines, timing of bench/rows.spice
* ---------------------------------------------------------------------------
vphi1  phi1_drv  0 pulse(0 {vdd_logic} 0.2u 2n 2n 1u    4u)
vphi2  phi2_drv  0 pulse(0 {vdd_logic} 2.0u 2n 2n 2.15u 4u)
vgain1 gain1_drv 0 {vdd_logic}
vgain0 gain0_drv 0 0
vtx    tx_drv    0 pulse(0 {vdd} 1.3u 5n 5n 0.5u 4u)

* The pixel stays in reset from the start of row 1 to the end of the reset of
* row 2 in every run, and is deselected while the bench pulls the column.
vrst   rst_drv   0 pwl(0 0 0.2u 0 0.205u {vdd} 0.7u {vdd} 0.705u 0
+                      {row1} 0 {row1 + 5n} {vdd} {row2 + 0.5u} {vdd} {row2 + 0.505u} 0)
vpull  pull_win  0 pwl(0 0 {pull_on} 0 {pull_on + 10n} {pull}
+                      {pull_off} {pull} {pull_off + 10n} 0)
bsel   sel_drv   0 v = {vdd} * (1 - v(pull_win))

.include bench/drive.spice

* ---------------------------------------------------------------------------
* Defect: 1 kOhm switched in at the pixel end of the column line
* ---------------------------------------------------------------------------
bdefect px 0 i = v(pull_win) * (v(px) - {pull_v}) / 1k

* ---------------------------------------------------------------------------
* Photodiode charge: a 100 mV column step in row 2 only
* ---------------------------------------------------------------------------
.param q_step = {col_fc_per_v * 0.1}
ipd pd 0 pwl(0 0 9.35u 0 9.355u {q_step * 1e-15 / 0.3u} 9.65u {q_step * 1e-15 / 0.3u} 9.655u 0)

xcol vdda 0 vddl col vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+    column_core
chold xcol.xsink.gmir 0 {1f + hold * 1u}

* ---------------------------------------------------------------------------
* Switch leaf alone in phi2 at gain 8, ota_out at the top and the bottom
* ---------------------------------------------------------------------------

* The difference of the two sum currents is the part that moves with the
* output, which integrates on C2 in phi2.
vlk_top  lk_top  0 1.45
vlk_bot  lk_bot  0 0.45
vlk_sum1 lk_sum1 0 0.45
vlk_sum2 lk_sum2 0 0.45
vlk_col  lk_col  0 1.5
vlk_hi   lk_hi   0 {vdd}
xlk_top  lk_col lk_col lk_sum1 lk_top lk_b1 lk_c1 lk_d1 0 lk_hi lk_hi 0 0 lk_hi 0 lk_hi
+        vdda 0 sc_switches
xlk_bot  lk_col lk_col lk_sum2 lk_bot lk_b2 lk_c2 lk_d2 0 lk_hi lk_hi 0 0 lk_hi 0 lk_hi
+        vdda 0 sc_switches

.save v(sum) v(xcol.cin) v(col) v(out) v(xcol.xsink.gmir) v(xcol.phi1e) v(vdda)
.save v(xpix.fd) v(vpix) vlk_sum1#branch vlk_sum2#branch
.tran 5n 12.2u

.control
set num_threads=1
let missing = -1e3
set worst_node = 10
set worst_next = 0
set worst_held = 0

foreach hold 0 1
  foreach mode 0 1 2 3
    alterparam hold = $hold
    alterparam mode = $mode
    reset
    run

    * Reset sample of row 2: S_rst opens and the charge on sum is kept
    let t_reset = missing
    let half = v(vdda)[0] / 2
    meas tran t_reset when v(xcol.phi1e)=$&half fall=1 td=9.1u
    if t_reset = missing
      echo "overrange: S_rst never opens in row 2 (hold $hold, mode $mode)"
      quit 1
    end

    * Output of row 2 and the sink gate at its two samples
    let out_2    = missing
    let gmir_rst = missing
    let gmir_sig = missing
    meas tran out_2    find v(out)             at=12.1u
    meas tran gmir_rst find v(xcol.xsink.gmir) at=$&t_reset
    meas tran gmir_sig find v(xcol.xsink.gmir) at=12.1u
    if out_2 = missing | gmir_rst = missing | gmir_sig = missing
      echo "overrange: a measure of row 2 failed (hold $hold, mode $mode)"
      quit 1
    end

    if $mode = 0
      * The bench pixel must reset hard, or its lag enters row 2.
      let fd_reset = missing
      let pix      = missing
      meas tran fd_reset find v(xpix.fd) at=8.65u
      meas tran pix      find v(vpix)    at=8.65u
      if fd_reset = missing | pix = missing
        echo "overrange: a measure of the pixel reset failed"
        quit 1
      end
      if abs(fd_reset - pix) > 5m
        echo "overrange: the bench pixel does not reset hard"
        quit 1
      end
      set ref_out  = "$&out_2"
      set ref_grst = "$&gmir_rst"
      set ref_gsig = "$&gmir_sig"

      * Leaf current into sum that moves with ota_out
      if $hold = 0
        let lk_top = missing
        let lk_bot = missing
        meas tran lk_top find i(vlk_sum1) at=12u
        meas tran lk_bot find i(vlk_sum2) at=12u
        if lk_top = missing | lk_bot = missing
          echo "overrange: a measure of the leaf current failed"
          quit 1
        end
        let leak_top_na = 1e9 * (lk_top - lk_bot)
        echo "leak_top_na = $&leak_top_na"
      end
    else
      let next_uv = 1e6 * (out_2 - $ref_out) / 8
      let next_abs = abs(next_uv)
      if $hold = 0
        * Lowest sum and cin from the defect row on
        let sum_min = missing
        let cin_min = missing
        let col_min = missing
        let col_max = missing
        meas tran sum_min min v(sum)      from=4.2u to=12.2u
        meas tran cin_min min v(xcol.cin) from=4.2u to=12.2u
        meas tran col_min min v(col)      from=4.2u to=12.2u
        meas tran col_max max v(col)      from=4.2u to=12.2u
        if sum_min = missing | cin_min = missing | col_min = missing | col_max = missing
          echo "overrange: a measure of the defect row failed (mode $mode)"
          quit 1
        end
        let gmir_rst_mv = 1000 * (gmir_rst - $ref_grst)
        let gmir_sig_mv = 1000 * (gmir_sig - $ref_gsig)
        echo "sum_min_mode$mode = $&sum_min"
        echo "cin_min_mode$mode = $&cin_min"
        echo "col_min_mode$mode = $&col_min"
        echo "col_max_mode$mode = $&col_max"
        echo "next_uv_mode$mode = $&next_uv"
        echo "gmir_reset_mv_mode$mode = $&gmir_rst_mv"
        echo "gmir_signal_mv_mode$mode = $&gmir_sig_mv"
        let node_min = min(sum_min, cin_min)
        if node_min < $worst_node
          set worst_node = "$&node_min"
        end
        if next_abs > $worst_next
          set worst_next = "$&next_abs"
        end
      else
        echo "held_uv_mode$mode = $&next_uv"
        if next_abs > $worst_held
          set worst_held = "$&next_abs"
        end
      end
    end
    destroy all
  end
end

echo "sum_min_v = $worst_node"
echo "next_row_uv = $worst_next"
echo "next_row_held_uv = $worst_held"
.endc
.end
