import hdl21 as h

from kadelo.devices import nmos, pmos


def sized(n=0.98, p=1.52, n_fingers=2):
    """NAND2_X2, the rising-edge pulse gate, with the given widths in um.

    Each input's NMOS is drawn in n_fingers fingers. Each pair of fingers is a stack of
    its own with its own middle node, as the layout draws them (B A A B). A is the input
    nearest the output in the NMOS stack, and the pulse path puts din on it
    (doc/pulse_path.rst).
    """
    cell = h.Module(name="NAND2_X2")
    cell.A, cell.B = h.Input(), h.Input()
    cell.Y = h.Output()
    cell.VDD, cell.VSS = h.Inout(), h.Inout()

    for k in range(1, n_fingers + 1):
        suffix = str(k) if n_fingers > 1 else ""
        middle = cell.add(h.Signal(), name=f"x{suffix}")
        cell.add(nmos(n)(d=cell.Y, g=cell.A, s=middle, b=cell.VSS), name=f"mna{suffix}")
        cell.add(nmos(n)(d=middle, g=cell.B, s=cell.VSS, b=cell.VSS), name=f"mnb{suffix}")
    cell.mpa = pmos(p)(d=cell.Y, g=cell.A, s=cell.VDD, b=cell.VDD)
    cell.mpb = pmos(p)(d=cell.Y, g=cell.B, s=cell.VDD, b=cell.VDD)
    return cell


NAND2_X2 = sized()
