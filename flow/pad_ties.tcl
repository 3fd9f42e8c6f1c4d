# conb_1 next to some cells breaks npc.2 in the layout, so it is kept one site
# apart from its neighbours at every legalisation
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
