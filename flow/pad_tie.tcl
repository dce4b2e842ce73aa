# The tie cell's npc shape breaks npc.2 beside some cells, so we keep a free
# site on either side of every conb_1 at each legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
