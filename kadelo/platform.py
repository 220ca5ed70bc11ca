"""The pe_edge block's OpenROAD-flow-scripts platform, assembled in build/ from the kit's files and the library's views."""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db

from kadelo import ROOT, BuildError, library
from kadelo import template as t
from kadelo.template import nm

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = "ihp-sg13g2"
TECH_LEF = f"{KIT}/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KLAYOUT_TECH = f"{KIT}/libs.tech/klayout/tech"
KLAYOUT_FILES = ("sg13g2.lyt", "sg13g2.lyp", "sg13g2.map")
OWN_FILES = ("config.mk", "pdn.tcl", "tapcell.tcl", "setRC.tcl")

# Every routing layer gets Metal1's horizontal tracks, so a row of 13 tracks puts both rails on
# one, and Metal2's vertical tracks on the site centres, where every pin is crossed. The kit's
# technology LEF puts Metal2 and Metal4 on x = 0, half a site off the pins.
ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def tracks():
    """{layer: (x_offset, x_pitch, y_offset, y_pitch)} in um."""
    return {layer: (t.M2_OFFSET, t.M2_PITCH, t.M1_OFFSET, t.M1_PITCH) for layer in ROUTING_LAYERS}


def tracks_tcl():
    lines = ["# written by kadelo/platform.py from the row template (kadelo/template.py)"]
    for layer, (x_offset, x_pitch, y_offset, y_pitch) in tracks().items():
        lines.append(f"make_tracks {layer} -x_offset {x_offset} -x_pitch {x_pitch} "
                     f"-y_offset {y_offset} -y_pitch {y_pitch}")
    return "\n".join(lines) + "\n"


def read_tracks(text, layer="Metal2"):
    """(x_offset, x_pitch) of layer's vertical tracks in a make_tracks script, in um."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] != "make_tracks" or len(words) % 2:
            raise BuildError(f"tracks: line {number} is not 'make_tracks LAYER -option value ...': {line!r}")
        options = dict(zip(words[2::2], words[3::2]))
        if words[1] != layer:
            continue
        try:
            offset, pitch = float(options["-x_offset"]), float(options["-x_pitch"])
        except (KeyError, ValueError) as error:
            raise BuildError(f"tracks: line {number} gives {layer} no -x_offset and -x_pitch numbers") from error
        if pitch <= 0:
            raise BuildError(f"tracks: line {number} gives {layer} a pitch of {pitch}")
        found.append((offset, pitch))
    if len(found) != 1:
        raise BuildError(f"tracks: {len(found)} make_tracks lines for {layer}, not one")
    return found[0]


def read_pins(text, name="LEF"):
    """{(macro, pin): [Metal1 boxes in nm]} of every signal pin in a LEF; power and ground pins left out."""
    pins = {}
    macro = pin = layer = None
    use = ""
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1] if len(words) > 1 else None
            if macro is None:
                raise BuildError(f"{name} line {number}: a MACRO without a name")
        elif words[0] == "PIN" and macro:
            pin, use, layer = words[1] if len(words) > 1 else None, "", None
            if pin is None:
                raise BuildError(f"{name} line {number}: a PIN without a name in {macro}")
            pins[(macro, pin)] = []
        elif words[0] == "USE" and pin:
            use = words[1]
        elif words[0] == "LAYER" and pin:
            layer = words[1]
        elif words[0] == "RECT" and pin:
            try:
                x1, y1, x2, y2 = (nm(float(word)) for word in words[1:5])
            except ValueError as error:
                raise BuildError(f"{name} line {number}: RECT of {macro} {pin} is not four numbers") from error
            if words[5:6] != [";"]:
                raise BuildError(f"{name} line {number}: RECT of {macro} {pin} is not four numbers")
            if layer == "Metal1":
                pins[(macro, pin)].append(db.Box(x1, y1, x2, y2))
        elif words[0] == "END" and pin and words[1:2] == [pin]:
            if use in ("POWER", "GROUND"):
                del pins[(macro, pin)]
            pin = layer = None
        elif words[0] == "END" and macro and words[1:2] == [macro]:
            if pin:
                raise BuildError(f"{name} line {number}: PIN {pin} of {macro} has no END")
            macro = None
    if macro or pin:
        raise BuildError(f"{name}: MACRO {macro} or PIN {pin} has no END")
    return pins


def landings():
    """The two Metal1 boxes around a Via1 that the kit allows, as (width, height) in nm."""
    via = nm(t.VIA1)
    narrow, wide = via + 2 * nm(t.VIA1_ENCLOSURE), via + 2 * nm(t.VIA1_ENDCAP)
    return [(narrow, wide), (wide, narrow)]


def pin_misses(pins, offset, pitch):
    """The pins on whose Metal1 no Via1 landing is centred on a vertical track, as 'MACRO PIN'."""
    misses = []
    for (macro, pin), boxes in sorted(pins.items()):
        region = db.Region(boxes).merged()
        if region.is_empty() or not any(reachable(region, width, height, offset, pitch)
                                        for width, height in landings()):
            misses.append(f"{macro} {pin}")
    return misses


def reachable(region, width, height, offset, pitch):
    """Whether a box of width x height fits inside region with its centre on a track."""
    bbox = region.bbox()
    first = -(-(bbox.left - nm(offset)) // nm(pitch))
    x = nm(offset) + first * nm(pitch)
    while x <= bbox.right:
        band = db.Box(x - width // 2, bbox.bottom, x + width - width // 2, bbox.top)
        gaps = sorted((polygon.bbox().bottom, polygon.bbox().top)
                      for polygon in (db.Region(band) - region).merged().each())
        bottom = bbox.bottom
        for gap_bottom, gap_top in gaps + [(bbox.top, bbox.top)]:
            if gap_bottom - bottom >= height:
                return True
            bottom = max(bottom, gap_top)
        x += nm(pitch)
    return False


def check_lefs(paths, tracks_text):
    """Every pin of every LEF in paths against the Metal2 tracks of a make_tracks script."""
    offset, pitch = read_tracks(tracks_text)
    misses = []
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise BuildError(f"LEF {path} can't be read: {error}") from error
        misses += pin_misses(read_pins(text, str(path)), offset, pitch)
    return misses


def assemble(out, lefs, libs, gds):
    """Writes the platform folder: the kit's technology LEF and KLayout files, the library's
    views, the project's own scripts and the tracks of the row template."""
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    (out / "gds").mkdir(parents=True)

    for source, name in [(PDK_ROOT / TECH_LEF, "sg13g2_tech.lef")] + \
            [(PDK_ROOT / KLAYOUT_TECH / file, file) for file in KLAYOUT_FILES] + \
            [(ROOT / "block" / "platform" / file, file) for file in OWN_FILES]:
        if not source.is_file():
            raise BuildError(f"platform: no file at {source}")
        shutil.copyfile(source, out / name)

    # the flow looks for map files only among its own platforms, so the technology names ours
    lyt = out / "sg13g2.lyt"
    text, count = re.subn(r"<map-file>sg13g2\.map</map-file>",
                          f"<map-file>{(out / 'sg13g2.map').resolve()}</map-file>", lyt.read_text())
    if count != 1:
        raise BuildError(f"platform: {lyt} names sg13g2.map {count} times, not once")
    lyt.write_text(text)

    merged = ['# the library\'s LEF views, merged by kadelo/platform.py', 'VERSION 5.8 ;',
              'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '']
    for path in lefs:
        body = Path(path).read_text()
        start = re.search(r"^(SITE|MACRO) ", body, re.M)
        end = body.rfind("END LIBRARY")
        if not start or end < 0:
            raise BuildError(f"platform: {path} holds no SITE or MACRO up to END LIBRARY")
        merged.append(body[start.start():end].rstrip() + "\n")
    merged.append("END LIBRARY\n")
    (out / "kadelo.lef").write_text("\n".join(merged))

    for path in libs:
        shutil.copyfile(path, out / Path(path).name)
    for path in gds:
        shutil.copyfile(path, out / "gds" / Path(path).name)

    (out / "make_tracks.tcl").write_text(tracks_tcl())
    misses = check_lefs([out / "kadelo.lef"], (out / "make_tracks.tcl").read_text())
    if misses:
        raise BuildError("platform: no Via1 fits on a Metal2 track in " + ", ".join(misses))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="platform folder")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    args = parser.parse_args(argv)
    cells = library()
    lefs = [args.build / "lef" / "kadelo_site.lef"] + [args.build / "lef" / f"{cell}.lef" for cell in cells]
    libs = sorted((args.build / "lib").glob("kadelo_*.lib"))
    gds = [args.build / "gds" / f"{cell}.gds" for cell in cells]
    try:
        missing = [str(path) for path in lefs + gds if not path.is_file()]
        if missing or not libs:
            raise BuildError("platform: missing views " + ", ".join(missing or ["build/lib/kadelo_*.lib"]))
        assemble(args.out, lefs, libs, gds)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
