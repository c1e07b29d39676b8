# A conb_1 beside some cells breaks npc.2 of the kit's DRC, so it keeps one
# free site on each side. Master padding wins over the flow's global padding.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
