* ============================================================================
* supplies.spice  -  analog and logic supplies of the column
* ============================================================================

vdda     vdda     0 {vdd}
vddl     vddl     0 {vdd_logic}
