import hdl21 as h

from kadelo.devices import nmos, pmos


def sized(base_n=0.86, base_p=1.29, branch_n=0.80, branch_p=1.20, fingers=1,
          unit_n=0.30, unit_p=0.45, b0_n=None, b0_p=None, select_n=0.30, select_p=0.45):
    """DLYP_X1 with the given finger widths in um; a B0 width of None is one unit.

    The drawn cell has one finger each in the base and the branch, so that Y takes one
    diffusion column in each row (doc/pulse_path.rst). Their names carry a finger
    number only when there are more.
    """
    cell = h.Module(name="DLYP_X1")
    cell.A, cell.B0, cell.B1 = h.Input(), h.Input(), h.Input()
    cell.Y = h.Output()
    cell.VDD, cell.VSS = h.Inout(), h.Inout()
    cell.nf, cell.hf, cell.B0N, cell.B1N = h.Signal(), h.Signal(), h.Signal(), h.Signal()
    A, Y, VDD, VSS = cell.A, cell.Y, cell.VDD, cell.VSS

    # base inverter and code branch
    for k in range(1, fingers + 1):
        tag = str(k) if fingers > 1 else ""
        cell.add(nmos(base_n)(d=Y, g=A, s=VSS, b=VSS), name=f"mna{tag}")
        cell.add(pmos(base_p)(d=Y, g=A, s=VDD, b=VDD), name=f"mpa{tag}")
        cell.add(nmos(branch_n)(d=Y, g=A, s=cell.nf, b=VSS), name=f"mnx{tag}")
        cell.add(pmos(branch_p)(d=Y, g=A, s=cell.hf, b=VDD), name=f"mpx{tag}")

    # footer and header: one B0 finger, two B1 fingers
    cell.mn0 = nmos(b0_n or unit_n)(d=cell.nf, g=cell.B0, s=VSS, b=VSS)
    cell.mp0 = pmos(b0_p or unit_p)(d=cell.hf, g=cell.B0N, s=VDD, b=VDD)
    for k in (1, 2):
        cell.add(nmos(unit_n)(d=cell.nf, g=cell.B1, s=VSS, b=VSS), name=f"mn1{'ab'[k - 1]}")
        cell.add(pmos(unit_p)(d=cell.hf, g=cell.B1N, s=VDD, b=VDD), name=f"mp1{'ab'[k - 1]}")

    # select inverters
    cell.mns0 = nmos(select_n)(d=cell.B0N, g=cell.B0, s=VSS, b=VSS)
    cell.mps0 = pmos(select_p)(d=cell.B0N, g=cell.B0, s=VDD, b=VDD)
    cell.mns1 = nmos(select_n)(d=cell.B1N, g=cell.B1, s=VSS, b=VSS)
    cell.mps1 = pmos(select_p)(d=cell.B1N, g=cell.B1, s=VDD, b=VDD)
    return cell


DLYP_X1 = sized()
