* ============================================================================
* drive.spice  -  1k source impedance of the sequencer and row drivers
* ============================================================================

rphi1  phi1_drv  phi1  1k
rphi2  phi2_drv  phi2  1k
rgain1 gain1_drv gain1 1k
rgain0 gain0_drv gain0 1k
rsel   sel_drv   sel   1k
rrst   rst_drv   rst   1k
rtx    tx_drv    tx    1k
