import hdl21 as h

from kadelo.devices import nmos, pmos


def sized(n=0.98, p=1.52, p_fingers=2):
    """NOR2_X2, the falling-edge pulse gate, with the given widths in um.

    Each input's PMOS is drawn in p_fingers fingers. Each pair of fingers is a stack of
    its own with its own middle node, as the layout draws them (B A A B). A is the input
    nearest the output in the PMOS stack, and the pulse path puts din on it
    (doc/pulse_path.rst).
    """
    cell = h.Module(name="NOR2_X2")
    cell.A, cell.B = h.Input(), h.Input()
    cell.Y = h.Output()
    cell.VDD, cell.VSS = h.Inout(), h.Inout()

    cell.mna = nmos(n)(d=cell.Y, g=cell.A, s=cell.VSS, b=cell.VSS)
    cell.mnb = nmos(n)(d=cell.Y, g=cell.B, s=cell.VSS, b=cell.VSS)
    for k in range(1, p_fingers + 1):
        suffix = str(k) if p_fingers > 1 else ""
        middle = cell.add(h.Signal(), name=f"x{suffix}")
        cell.add(pmos(p)(d=cell.Y, g=cell.A, s=middle, b=cell.VDD), name=f"mpa{suffix}")
        cell.add(pmos(p)(d=middle, g=cell.B, s=cell.VDD, b=cell.VDD), name=f"mpb{suffix}")
    return cell


NOR2_X2 = sized()
