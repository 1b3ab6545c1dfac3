# rules LU.a and LU.b allow 20 um from any P+ Activ in NWell or N+ Activ in PWell to a tie;
# every cell ties its own wells, and the hvtap checkerboard alone keeps every site within
# 20 um of a tap (swale.block.placement checks it; a distance of 20 left 23.7 um at row ends)
tapcell -distance 15 -tapcell_master $::env(TAP_CELL_NAME)
