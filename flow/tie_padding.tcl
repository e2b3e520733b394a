# Tie cell padding

# Keep a site free on either side of conb_1 before each legalisation, because
# the tie cell beside some cells breaks npc.2 of the kit's DRC.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
