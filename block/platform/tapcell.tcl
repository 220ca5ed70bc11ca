# TAP ends every row, and the checkerboard adds one every 20 um of alternate rows; every cell
# ties its own wells through its rings, so no cell relies on these taps
tapcell -distance 20 -tapcell_master TAP -endcap_master TAP
