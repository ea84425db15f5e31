# The tie cell's npc shape breaks npc.2 beside some cells, so it keeps one free site on
# each side through every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
