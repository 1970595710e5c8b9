# ==============================================================================
# padding.tcl : placement padding ahead of each legalisation
# ==============================================================================

# A tie cell abutting some cells breaks the npc.2 rule, so it gets a site of
# space on either side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
