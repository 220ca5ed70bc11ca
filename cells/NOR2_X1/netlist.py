import hdl21 as h

from kadelo.devices import nmos, pmos


# A is the input nearest the output in the PMOS stack
@h.module
class NOR2_X1:
    A, B = h.Inputs(2)
    Y = h.Output()
    VDD, VSS = h.Inouts(2)
    x = h.Signal()

    mna = nmos(0.74)(d=Y, g=A, s=VSS, b=VSS)
    mnb = nmos(0.74)(d=Y, g=B, s=VSS, b=VSS)
    mpa = pmos(1.12)(d=Y, g=A, s=x, b=VDD)
    mpb = pmos(1.12)(d=x, g=B, s=VDD, b=VDD)
