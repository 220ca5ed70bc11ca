import hdl21 as h

from kadelo.devices import nmos, pmos


@h.module
class INV_X1:
    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Inouts(2)

    mn = nmos(0.74)(d=Y, g=A, s=VSS, b=VSS)
    mp = pmos(1.12)(d=Y, g=A, s=VDD, b=VDD)
