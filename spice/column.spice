* ============================================================================
* column.spice  -  one epicol column from its six leaf cells
* ============================================================================

.subckt column vdda vssa vddl col vref isink ibias phi1 phi2 gain1 gain0 out
xcore vdda vssa vddl col vref isink ibias phi1 phi2 gain1 gain0 out ota_out sum sum
+     column_core
.ends column

* ---------------------------------------------------------------------------
* Core with the OTA input apart from sum, for loop-gain and DC-closed benches
* ---------------------------------------------------------------------------
.subckt column_core vdda vssa vddl col vref isink ibias phi1 phi2 gain1 gain0 out
+                   ota_out sum ota_inn

* ---------------------------------------------------------------------------
* Signal path
* ---------------------------------------------------------------------------
xsink  col isink vdda vssa sink
xsw    col cin sum ota_out c2b c2c c2d phi1e phi1e_b sin sin_b selb selb_b
+      selcd selcd_b vdda vssa sc_switches
xcaps  cin sum ota_out c2b c2c c2d vssa sc_caps
xota   ota_inn vref ota_out ibias vbp vdda vssa ota
xbuf   ota_out out vbp vdda vssa buffer

* ---------------------------------------------------------------------------
* Phases and gain select
* ---------------------------------------------------------------------------
xclk   phi1 phi2 gain1 gain0 phi1e phi1e_b sin sin_b selb selb_b selcd selcd_b
+      vddl vdda vssa clock_driver

* ---------------------------------------------------------------------------
* Estimated loads of the wires between leaves
* ---------------------------------------------------------------------------

* The top level is not drawn, so these wires are estimates. Wiring inside the
* OTA, the switches and the array comes from their extraction.
cw_col     col     vssa 20f
cw_cin     cin     vssa 15f
cw_sum     sum     vssa 10f
cw_ota_out ota_out vssa 25f
cw_c2b     c2b     vssa 5f
cw_c2c     c2c     vssa 5f
cw_c2d     c2d     vssa 5f
cw_out     out     vssa 20f
cw_vbp     vbp     vssa 10f
cw_phi1e   phi1e   vssa 8f
cw_phi1e_b phi1e_b vssa 8f
cw_sin     sin     vssa 10f
cw_sin_b   sin_b   vssa 10f
cw_selb    selb    vssa 8f
cw_selb_b  selb_b  vssa 8f
cw_selcd   selcd   vssa 8f
cw_selcd_b selcd_b vssa 8f

.ends column_core
