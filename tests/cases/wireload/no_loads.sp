* a deck with port loads only
Cp_rise_n rise_n 0 20f
Cp_fall fall 0 20f
.end
