"""Row template of the Kadelo library. Every layout number lives here, in um."""

GRID = 0.005

# site and rows
SITE = "KadeloSite"
SITE_WIDTH = 0.48
TRACK = 0.42
TRACKS = 13
HEIGHT = 5.46

# rails and routing tracks
RAIL_WIDTH = 0.44
M1_PITCH = 0.42
M1_OFFSET = 0.0
M1_SIGNAL_TRACKS = (0.84, 4.62)
M2_PITCH = 0.48
M2_OFFSET = 0.24

# vertical stack, bottom (VSS) to top (VDD)
PTAP_BOTTOM_BAR = (-0.15, 0.15)
NMOS_ROW = (0.50, 1.48)
NMOS_GATE_PADS = (1.55, 1.85)
PTAP_MIDDLE_BAR = (1.92, 2.22)
NWELL_BOTTOM = 2.46
NTAP_MIDDLE_BAR = (2.70, 3.00)
PMOS_GATE_PADS = (3.07, 3.37)
PMOS_ROW = (3.44, 4.96)
NTAP_TOP_BAR = (5.31, 5.61)

# routing between the pad bands: three Metal1 tracks, M1.b from the pad metal and from each
# other, and a poly jumper under the middle one, Gat.d from both middle bars
CHANNEL_TRACKS = {"t1": (2.01, 2.17), "t2": (2.38, 2.54), "t3": (2.72, 2.88)}
JUMPER_POLY = (2.31, 2.61)

# poly tracks above PMOS of up to 0.45 um, Gat.b from their gate ends and from each other
HIGH_POLY = {"hp1": (4.25, 4.55), "hp2": (4.73, 5.03)}

# rings
POST_WIDTH = 0.30
RING_HOLE_MIN = 0.21        # Act.b
TIE_REACH = 6.0             # LU.d and LU.d1: tie Activ beyond its nearest contact

# implants and well
PTAP_PSD_ENCLOSURE = 0.03   # pSD.c1
PMOS_PSD = (3.10, 5.27)     # pSD.d1 to both ntap bars, pSD.i to the widest PMOS gate
PMOS_PSD_INSET = 0.18       # pSD.d1 from the ntap posts, pSD.c to Activ beside them
NWELL_TIE_ENCLOSURE = 0.24  # NW.e
NWELL_TOP = 5.85            # NTAP_TOP_BAR top plus NW.e

# devices
GATE_LENGTH = 0.13
NMOS_TOP_MIN = 0.37         # narrower NMOS sit at the row's bottom, so a contact fits under a gate pad's strap
POLY_ENDCAP = 0.18          # Gat.c
POLY_SPACE = 0.18           # Gat.b
POLY_TO_ACTIV = 0.07        # Gat.d
ACTIV_SPACE = 0.21          # Act.b
CONT = 0.16                 # Cnt.a
CONT_SPACE = 0.18           # Cnt.b
CONT_IN_ACTIV = 0.07        # Cnt.c
CONT_IN_POLY = 0.07         # Cnt.d
CONT_TO_GATE = 0.11         # Cnt.f

# metal
M1_WIDTH = 0.16             # M1.a
M1_SPACE = 0.18             # M1.b
M1_ENDCAP = 0.05            # M1.c1
VIA1 = 0.19                 # V1.a
VIA1_ENCLOSURE = 0.01       # V1.c
VIA1_ENDCAP = 0.05          # V1.c1

# every number above, for the grid test
NUMBERS = {name: value for name, value in dict(globals()).items() if name.isupper() and name not in ("SITE", "NUMBERS")}


def problems(numbers=None):
    """What is wrong with a set of template numbers: off the grid, or a height that is not the tracks."""
    numbers = NUMBERS if numbers is None else numbers
    found = []
    for name, value in sorted(numbers.items()):
        parts = value.values() if isinstance(value, dict) else (value,)
        for part in [number for part in parts for number in (part if isinstance(part, tuple) else (part,))]:
            if isinstance(part, (int, float)) and abs(part / GRID - round(part / GRID)) > 1e-6:
                found.append(f"{name} = {part} is off the {GRID} um grid")
    if nm(numbers["HEIGHT"]) != numbers["TRACKS"] * nm(numbers["TRACK"]):
        found.append(f"HEIGHT = {numbers['HEIGHT']} is not {numbers['TRACKS']} tracks of {numbers['TRACK']} um")
    return found


def nm(value):
    """A length in um as whole database units of 1 nm."""
    return int(round(value * 1000))

