# Keep one site clear on each side of the tie cell at every legalisation, because it breaks npc.2 beside some cells.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
