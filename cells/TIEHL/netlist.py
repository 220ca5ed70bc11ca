import hdl21 as h

from kadelo.devices import nmos, pmos


# mn and mp hold H and L against each other. The diode-connected pair is off
# once H and L have settled, and at power-up it keeps H from starting low or L
# from starting high, so the loop has one state only.
@h.module
class TIEHL:
    H, L = h.Outputs(2)
    VDD, VSS = h.Inouts(2)

    mn = nmos(0.74)(d=L, g=H, s=VSS, b=VSS)
    mnd = nmos(0.50)(d=L, g=L, s=VSS, b=VSS)
    mp = pmos(1.12)(d=H, g=L, s=VDD, b=VDD)
    mpd = pmos(0.50)(d=H, g=H, s=VDD, b=VDD)
