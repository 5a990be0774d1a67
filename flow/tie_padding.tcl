# Tie cell padding

# Keep a free site on each side of conb_1, because its poly beside some cells breaks npc.2 in the kit's deck
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
