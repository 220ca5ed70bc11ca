# pe_edge: combinational from din, b1 and b0 to the pulse ports, with no clock until DFFR_X1 joins
set_driving_cell -lib_cell BUF_X2 -pin Y [get_ports {din b1 b0}]

# the output stage's gates that the pulses drive (Kadelo architecture, section "The block")
set_load 0.020 [get_ports {rise_n fall}]
