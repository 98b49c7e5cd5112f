* ============================================================================
* rows.spice  -  periodic 4 us rows from pulse sources with 1k drive
* ============================================================================

* ---------------------------------------------------------------------------
* Phase requests at vddl, first row at 0.2 us
* ---------------------------------------------------------------------------
vphi1  phi1_drv  0 pulse(0 {vdd_logic} 0.2u 2n 2n 1u    4u)
vphi2  phi2_drv  0 pulse(0 {vdd_logic} 2.0u 2n 2n 2.15u 4u)
vgain1 gain1_drv 0 {vdd_logic * gain_code1}
vgain0 gain0_drv 0 {vdd_logic * gain_code0}

* ---------------------------------------------------------------------------
* Pixel row lines at vdda
* ---------------------------------------------------------------------------
vsel   sel_drv   0 {vdd}
vrst   rst_drv   0 pulse(0 {vdd} 0.2u 5n 5n 0.5u 4u)
vtx    tx_drv    0 pulse(0 {vdd} 1.3u 5n 5n 0.5u 4u)

.include bench/drive.spice
