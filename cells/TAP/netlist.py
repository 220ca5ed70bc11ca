import hdl21 as h


# rings and rails only
@h.module
class TAP:
    VDD, VSS = h.Inouts(2)
