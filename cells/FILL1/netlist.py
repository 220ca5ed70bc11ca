import hdl21 as h


# solid ties and rails only
@h.module
class FILL1:
    VDD, VSS = h.Inouts(2)
