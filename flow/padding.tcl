# Tie cell padding

# Keep one site free on each side of a tie cell before every legalisation,
# because conb_1 beside some cells breaks the kit's npc.2 spacing rule.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
