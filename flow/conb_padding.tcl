# ============================================================================
# conb_padding.tcl  -  keep a site free beside every conb_1
# ============================================================================

# conb_1 next to some cells breaks npc.2 in the GDS, so it gets one site of
# padding on both sides before the step legalises.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
