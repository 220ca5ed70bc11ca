kind = "cells"
[[corner]]
name = "tt_1p20V_27C"
process = "tt"
vdd = 1.2
temp = 27
