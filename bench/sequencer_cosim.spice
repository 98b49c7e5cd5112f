* ============================================================================
* sequencer_cosim.spice - sequencer in Icarus through d_cosim
* ============================================================================

* build/rtl/sequencer.vvp comes from make. The path is given from $ROOT
* because each signoff run starts in its own build folder.

.subckt sequencer_cosim start rst_n gain_in1 gain_in0 sel_hold
+ phi1 phi2 gain1 gain0 sel rst_px tx
+ sample_rst sample_sig gain_invalid busy vddl vdda vssa

* ----------------------------------------------------------------------------
* 20 MHz clock
* ----------------------------------------------------------------------------

vclk clk_a vssa pulse(0 {vdd_logic} 25n 2n 2n 23n 50n)

* ----------------------------------------------------------------------------
* Inputs from the bench
* ----------------------------------------------------------------------------

aclk    [clk_a]                      [clk]                  logic_in
ainputs [rst_n start gain_in1 gain_in0] [rst_n_d start_d gain_in1_d gain_in0_d] logic_in
.model logic_in adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic}

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

* Port bits follow the module: inputs, then outputs, vector MSB first.
aseq [clk rst_n_d start_d gain_in1_d gain_in0_d]
+    [sel_d rst_px_d tx_d phi1_d phi2_d gain1_d gain0_d
+     gain_invalid_d sample_rst_d sample_sig_d busy_d] rtl_sequencer
.model rtl_sequencer d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* ----------------------------------------------------------------------------
* Phase and gain outputs at vddl
* ----------------------------------------------------------------------------

aphase [phi1_d phi2_d gain1_d gain0_d] [phi1_s phi2_s gain1_s gain0_s] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic}
+ t_rise=2n t_fall=2n

* The output stage runs from vddl, so a pin can't stand above it while the
* logic supply is low or ramping.
bphi1  phi1_v  vssa v = v(phi1_s, vssa)  * min(max(v(vddl, vssa) / {vdd_logic}, 0), 1)
bphi2  phi2_v  vssa v = v(phi2_s, vssa)  * min(max(v(vddl, vssa) / {vdd_logic}, 0), 1)
bgain1 gain1_v vssa v = v(gain1_s, vssa) * min(max(v(vddl, vssa) / {vdd_logic}, 0), 1)
bgain0 gain0_v vssa v = v(gain0_s, vssa) * min(max(v(vddl, vssa) / {vdd_logic}, 0), 1)
rphi1  phi1_v  phi1  1k
rphi2  phi2_v  phi2  1k
rgain1 gain1_v gain1 1k
rgain0 gain0_v gain0 1k

* ----------------------------------------------------------------------------
* Row driver at vdda
* ----------------------------------------------------------------------------

arow [sel_d rst_px_d tx_d] [sel_s rst_px_s tx_s] row_out
.model row_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=5n t_fall=5n
* sel_hold keeps the pixel selected until the first row, as the previous
* row of an array would, so the sink's filtered gate starts settled.
bsel    sel_or   vssa   v = max(v(sel_s, vssa), v(sel_hold, vssa))
rsel    sel_or   sel    1k
rrst_px rst_px_s rst_px 1k
rtx     tx_s     tx     1k

* ----------------------------------------------------------------------------
* Strobes and status for the bench
* ----------------------------------------------------------------------------

astatus [sample_rst_d sample_sig_d gain_invalid_d busy_d]
+       [sample_rst sample_sig gain_invalid busy] logic_out

.ends sequencer_cosim
