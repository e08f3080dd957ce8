# ------------------------------------------------------------------
# pad_ties.tcl   a free site beside each tie cell
# ------------------------------------------------------------------
# conb_1 next to some cells breaks the kit's npc.2 rule, which the
# router's own DRC does not check.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
