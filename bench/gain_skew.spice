gain_skew - gain pins changed with skewed bits, through the sequencer
* ============================================================================
* gain_skew.spice  -  01 to 10 with the bits two cycles apart, then a passing 11
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/supplies.spice
.include bench/fixture.spice
.include bench/sequenced.spice

* ---------------------------------------------------------------------------
* Gain pins
* ---------------------------------------------------------------------------

* Rows 1 and 2 run at gain 4. Near the end of row 2, bit 0 falls at cycle 76
* and bit 1 rises at cycle 78, so 00 stands on the pins for two cycles. Near
* the end of row 4, bit 0 rises for two cycles (a passing 11). Each edge is
* 20 ns after a clock edge.
.param t_bit0_fall = {row0 + 2 * row_time + 76 * 50n + 20n}
.param t_bit1_rise = {t_bit0_fall + 100n}
.param t_pass_rise = {row0 + 4 * row_time + 76 * 50n + 20n}
.param t_pass_fall = {t_pass_rise + 100n}
vgin1 gin1_src 0 pwl(0 0 {t_bit1_rise} 0 {t_bit1_rise + 2n} {vdd_logic})
vgin0 gin0_src 0 pwl(0 {vdd_logic} {t_bit0_fall} {vdd_logic} {t_bit0_fall + 2n} 0
+                    {t_pass_rise} 0 {t_pass_rise + 2n} {vdd_logic}
+                    {t_pass_fall} {vdd_logic} {t_pass_fall + 2n} 0)

* ---------------------------------------------------------------------------
* A 62.5 mV column step in every row
* ---------------------------------------------------------------------------
.param q_row = {col_fc_per_v * 0.0625}
bpd pd 0 i = {q_row * 1e-15 / 0.3u} * in_window(time)

xcol vdda 0 vddl col vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+    column_core

.save v(phi1) v(col) v(ota_out) v(gain_invalid)
.tran 5n {row0 + 6 * row_time}

.control
set num_threads=1
run
linearize v(phi1) v(col) v(ota_out) v(gain_invalid)
set wr_singlescale
set wr_vecnames
wrdata gain_skew.dat v(phi1) v(col) v(ota_out) v(gain_invalid)
.endc
.end
