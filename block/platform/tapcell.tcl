# TAP ends every row and stands between the cells at most 20 um apart
tapcell -distance 20 -tapcell_master TAP -endcap_master TAP
