import hdl21 as h

@h.module
class GARBLED
    VDD, VSS = h.Inouts(2)
