# the delay chain, the pulse gates, their buffers and every net between them
set path_cells {din_buf stage1 stage2 stage3 rise_gate fall_gate rise_buf fall_buf}
set path_nets {din din_b y1 y2 y3 rise_g fall_g rise_n fall}

# global_connect skips a cell marked don't-touch, so the path's supplies are joined first
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells $path_cells]
set_dont_touch [get_nets $path_nets]
