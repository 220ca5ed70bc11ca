import hdl21 as h


# a cell without a VSS port
@h.module
class NOVSS:
    VDD = h.Inout()
