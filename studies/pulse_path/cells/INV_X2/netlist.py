import hdl21 as h

from kadelo.devices import nmos, pmos


# the study's data driver, twice INV_X1 in two fingers; not a library cell
@h.module
class INV_X2:
    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Inouts(2)

    mn1 = nmos(0.74)(d=Y, g=A, s=VSS, b=VSS)
    mn2 = nmos(0.74)(d=Y, g=A, s=VSS, b=VSS)
    mp1 = pmos(1.12)(d=Y, g=A, s=VDD, b=VDD)
    mp2 = pmos(1.12)(d=Y, g=A, s=VDD, b=VDD)
