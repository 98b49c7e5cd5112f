* ============================================================================
* static.spice  -  phases and gain held at cfg_* levels, pixel in reset
* ============================================================================

vphi1  phi1_drv  0 {vdd_logic * cfg_phi1}
vphi2  phi2_drv  0 {vdd_logic * cfg_phi2}
vgain1 gain1_drv 0 {vdd_logic * cfg_gain1}
vgain0 gain0_drv 0 {vdd_logic * cfg_gain0}
vsel   sel_drv   0 {vdd}
vrst   rst_drv   0 {vdd}
vtx    tx_drv    0 0
ipd    pd        0 0

.include bench/drive.spice
