# conb_1 padding

# Keep a free site on each side of every conb_1 before legalising, because the
# tie cell beside some neighbours breaks the kit's npc.2 rule.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
