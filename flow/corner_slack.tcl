# ============================================================================
# corner_slack.tcl  -  worst setup and hold slack of each corner
# ============================================================================

# The final report gives the worst slack over both corners only, so each
# corner's own worst is added to the finish metrics.
foreach corner $::env(CORNERS) {
    set setup [worst_slack -corner $corner -max]
    set hold  [worst_slack -corner $corner -min]
    utl::metric_float "timing__setup__ws__corner:$corner" $setup
    utl::metric_float "timing__hold__ws__corner:$corner"  $hold
    puts [format "corner %-5s setup %9.4f ns  hold %9.4f ns" $corner $setup $hold]
}
