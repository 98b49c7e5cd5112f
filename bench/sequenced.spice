* ============================================================================
* sequenced.spice  -  sequencer rows and the bench photodiode ramp
* ============================================================================

.include bench/sequencer_cosim.spice

* ---------------------------------------------------------------------------
* Sequencer and its control pins
* ---------------------------------------------------------------------------
* seq_start delays reset release, the first row and sel_hold together, and
* stays a multiple of the 50 ns clock period.
.param seq_start = 0
vrst_n  rst_n_src 0 pwl(0 0 {seq_start + 120n} 0 {seq_start + 122n} {vdd_logic})
vstart  start_src 0 pwl(0 0 {seq_start + 150n} 0 {seq_start + 152n} {vdd_logic})
rrst_n  rst_n_src rst_n 1k
rstart  start_src start 1k
rgin1   gin1_src  gain_in1 1k
rgin0   gin0_src  gain_in0 1k

vsel_hold sel_hold 0 pwl(0 {vdd} {seq_start + 0.3u} {vdd} {seq_start + 0.305u} 0)

xseq    start rst_n gain_in1 gain_in0 sel_hold phi1 phi2 gain1 gain0 sel rst tx
+       sample_rst sample_sig gain_invalid busy vddl vdda 0 sequencer_cosim

* ---------------------------------------------------------------------------
* Photodiode charge, one level a row
* ---------------------------------------------------------------------------

* The first row starts on the clock edge at 175 ns. The charge flows inside
* the tx pulse (1.1 to 1.6 us into the row), from 1.2 to 1.5 us.
.param row0 = {seq_start + 175n}
.param row_time = 4u
.func row_index(t) = floor((t - row0) / row_time)
.func row_phase(t) = t - row0 - row_time * row_index(t)
.func in_window(t) = u(row_phase(t) - 1.2u) * u(1.5u - row_phase(t)) * u(t - row0)
