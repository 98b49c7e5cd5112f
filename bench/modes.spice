modes - pixel ramps at gains 1, 4 and 8 through the sequencer
* ============================================================================
* modes.spice  -  pixel ramps at gains 1, 4 and 8 through the sequencer
* ============================================================================

.include spice/column.spice
.include bench/pixel.spice
.include bench/supplies.spice
.include bench/fixture.spice
.include bench/sequenced.spice

* ---------------------------------------------------------------------------
* Gain codes 00, 01, 10, each changed in the middle of a row
* ---------------------------------------------------------------------------

* A code is latched at the next row start, so each block of ten rows runs at
* one gain. Row 0 settles at the reset code.
.param t_gain4 = {row0 + 10.5 * row_time}
.param t_gain8 = {row0 + 20.5 * row_time}
vgin1 gin1_src 0 pwl(0 0 {t_gain8} 0 {t_gain8 + 2n} {vdd_logic})
vgin0 gin0_src 0 pwl(0 0 {t_gain4} 0 {t_gain4 + 2n} {vdd_logic}
+                    {t_gain8} {vdd_logic} {t_gain8 + 2n} 0)

* ---------------------------------------------------------------------------
* A dark flush row, then nine column steps of 1/8 of the output swing
* ---------------------------------------------------------------------------

* The flush row, which is not read, keeps the top of one block from
* standing next to the bottom of the next.
.func block_row(t) = max(row_index(t) - 1, 0)
.func ramp_block(t) = floor(block_row(t) / 10)
.func ramp_level(t) = max(block_row(t) - 10 * ramp_block(t) - 1, 0)
.func volts_per_level(b) = 0.125 * (1 - 0.75 * u(b - 0.5) - 0.125 * u(b - 1.5))
bpd pd 0 i = {col_fc_per_v * 1e-15 / 0.3u}
+            * volts_per_level(ramp_block(time)) * ramp_level(time) * in_window(time)

xcol vdda 0 vddl col vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+    column_core

.save v(phi1) v(col) v(ota_out)
.tran 5n 124.12u

.control
set num_threads=1
run
linearize v(phi1) v(col) v(ota_out)
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(phi1) v(col) v(ota_out)
.endc
.end
