import hdl21 as h

from kadelo.devices import nmos, pmos


def sized(first_n=0.98, first_p=1.52, out_n=0.98, out_p=1.52, out_fingers=2):
    """BUF_X2 with the given widths in um, sized by the pre-emphasis path study.

    The output inverter is drawn in fingers.
    """
    cell = h.Module(name="BUF_X2")
    cell.A = h.Input()
    cell.Y = h.Output()
    cell.VDD, cell.VSS = h.Inout(), h.Inout()
    cell.x = h.Signal()

    cell.mn1 = nmos(first_n)(d=cell.x, g=cell.A, s=cell.VSS, b=cell.VSS)
    cell.mp1 = pmos(first_p)(d=cell.x, g=cell.A, s=cell.VDD, b=cell.VDD)
    for k in range(1, out_fingers + 1):
        cell.add(nmos(out_n)(d=cell.Y, g=cell.x, s=cell.VSS, b=cell.VSS), name=f"mn2{'abcd'[k - 1]}")
        cell.add(pmos(out_p)(d=cell.Y, g=cell.x, s=cell.VDD, b=cell.VDD), name=f"mp2{'abcd'[k - 1]}")
    return cell


BUF_X2 = sized()
