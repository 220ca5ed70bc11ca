# wire RC from the layers of the kit's technology LEF: signals on Metal2 and Metal3
set_wire_rc -signal -layers {Metal2 Metal3}
set_wire_rc -clock -layers {Metal2 Metal3}
