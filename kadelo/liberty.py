"""Liberty files through liberty-parser: written from the characteriser's results, and read back."""

import dataclasses
import math
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from kadelo import BuildError
from kadelo import characterise as ch

DELAY_TEMPLATE = "delay_7x7"
ENERGY_TEMPLATE = "energy_7x7"
SLEW_AXIS, LOAD_AXIS = "input_net_transition", "total_output_net_capacitance"
ENERGY_SLEW_AXIS = "input_transition_time"

# units of the tables
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12


def number(value):
    return f"{value:.6g}"


def row(values):
    return EscapedString(", ".join(number(value) for value in values))


def table(kind, template, slews, loads, values):
    """A 7 x 7 table group; values[slew][load] in the table's unit."""
    return Group(kind, [template], [
        Attribute("index_1", [row(slews)]),
        Attribute("index_2", [row(loads)]),
        Attribute("values", [row(line) for line in values])])


def scalar(kind, value):
    return Group(kind, ["scalar"], [Attribute("values", [row([value])])])


def when(levels):
    """Liberty's condition for {pin: 0 or 1}, in the order given."""
    return EscapedString("&".join(pin if level else f"!{pin}" for pin, level in levels))


def sdf_cond(levels):
    return EscapedString(" && ".join(f"{pin}==1'b{level}" for pin, level in levels))


def supply_w(currents, vdd):
    """Power drawn from VDD, whose source current is negative when it supplies."""
    return -currents[0] * vdd


def leakage_w(state, currents, vdd):
    """Power drawn from VDD and from the sources of the inputs that are high in state."""
    levels = [int(bit) for bit in state] if state != "-" else []
    return supply_w(currents, vdd) - sum(current * level * vdd for current, level in zip(currents[1:], levels))


def arc_tables(cell, arc, points, leakage, vdd):
    """Delay, slew and internal energy tables of one arc, each as values[slew][load].

    The energy of an edge is what VDD gives from the start of the edge until the next
    one, less VDD's leakage in the state after it and, where the output rises, less
    the load's C V^2.
    """
    high = {**dict(arc.side), **dict(arc.when), arc.pin: 1}
    leak_high = supply_w(leakage[ch.state(high, cell.inputs)], vdd)
    leak_low = supply_w(leakage[ch.state(high | {arc.pin: 0}, cell.inputs)], vdd)

    tables = {name: [] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                    "rise_power", "fall_power")}
    for slew in ch.SLEWS_NS:
        lines = {name: [] for name in tables}
        for load in cell.loads_ff:
            d1, s1, d2, s2, q1, q2, t2, stop = points[slew, load]
            cv2 = load * 1e-15 * vdd * vdd
            e1 = -q1 * vdd - leak_high * t2
            e2 = -q2 * vdd - leak_low * (stop - t2)
            if arc.positive:
                rise, fall = (d1, s1, e1 - cv2), (d2, s2, e2)
            else:
                rise, fall = (d2, s2, e2 - cv2), (d1, s1, e1)
            for name, value in zip(("cell_rise", "rise_transition", "rise_power"), rise):
                lines[name].append(value)
            for name, value in zip(("cell_fall", "fall_transition", "fall_power"), fall):
                lines[name].append(value)
        for name in tables:
            unit = PJ if name.endswith("power") else NS
            tables[name].append([value / unit for value in lines[name]])
    return tables


def input_pin(cell, pin, charges, leakage, vdd, is_code):
    c1, c2, q1, q2, t2, stop = charges[pin]
    rise, fall = -c1 / vdd / PF, c2 / vdd / PF
    attributes = [Attribute("direction", "input"),
                  Attribute("capacitance", number((rise + fall) / 2)),
                  Attribute("rise_capacitance", number(rise)),
                  Attribute("fall_capacitance", number(fall)),
                  Attribute("max_transition", number(ch.SLEWS_NS[-1])),
                  Attribute("related_power_pin", "VDD"),
                  Attribute("related_ground_pin", "VSS")]
    groups = []
    if is_code:
        # a code pin switches no output, so its energy stands on the pin itself
        levels = ch.ramp_levels(cell, pin)
        high, low = ch.state(levels | {pin: 1}, cell.inputs), ch.state(levels | {pin: 0}, cell.inputs)
        energy_rise = -q1 * vdd - supply_w(leakage[high], vdd) * t2
        energy_fall = -q2 * vdd - supply_w(leakage[low], vdd) * (stop - t2)
        groups.append(Group("internal_power", [], [], [scalar("rise_power", energy_rise / PJ),
                                                        scalar("fall_power", energy_fall / PJ)]))
    return Group("pin", [pin], attributes, groups)


def output_pin(cell, output, results, corner):
    function = cell.logic.outputs[output]
    attributes = [Attribute("direction", "output"),
                  Attribute("function", EscapedString(function)),
                  Attribute("related_power_pin", "VDD"),
                  Attribute("related_ground_pin", "VSS")]
    groups = []
    cell_arcs = [arc for arc in ch.arcs(cell.logic, cell.inputs) if arc.output == output]
    if cell_arcs:
        attributes.insert(2, Attribute("max_capacitance", number(cell.loads_ff[-1] / 1000)))
    leakage, _ = results[ch.Job(cell.name, corner)]
    loads_pf = [load / 1000 for load in cell.loads_ff]
    for arc in cell_arcs:
        tables = arc_tables(cell, arc, results[ch.Job(cell.name, corner, arc)], leakage, corner.vdd)
        condition = [Attribute("when", when(arc.when)), Attribute("sdf_cond", sdf_cond(arc.when))] if arc.when else []
        timing = [table(name, DELAY_TEMPLATE, ch.SLEWS_NS, loads_pf, tables[name])
                  for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
        groups.append(Group("timing", [], [
            Attribute("related_pin", EscapedString(arc.pin)),
            Attribute("timing_sense", "positive_unate" if arc.positive else "negative_unate"),
            Attribute("timing_type", "combinational"), *condition], timing))
        power = [table(name, ENERGY_TEMPLATE, ch.SLEWS_NS, loads_pf, tables[name])
                 for name in ("rise_power", "fall_power")]
        groups.append(Group("internal_power", [], [
            Attribute("related_pin", EscapedString(arc.pin)), *condition[:1]], power))
    return Group("pin", [output], attributes, groups)


def pg_pins():
    return [Group("pg_pin", ["VDD"], [Attribute("voltage_name", "VDD"), Attribute("pg_type", "primary_power")]),
            Group("pg_pin", ["VSS"], [Attribute("voltage_name", "VSS"), Attribute("pg_type", "primary_ground")])]


def cell_group(cell, results, corner):
    attributes = [Attribute("area", number(cell.area))]
    if cell.logic is None:
        # taps and fills: rails and ties only
        attributes += [Attribute("cell_leakage_power", "0"), Attribute("dont_touch", "true"),
                       Attribute("dont_use", "true")]
        if cell.name.startswith("FILL"):
            attributes.append(Attribute("is_filler_cell", "true"))
        return Group("cell", [cell.name], attributes, pg_pins())

    leakage, charges = results[ch.Job(cell.name, corner)]
    powers = {state: leakage_w(state, currents, corner.vdd) / PW for state, currents in leakage.items()}
    attributes.append(Attribute("cell_leakage_power", number(sum(powers.values()) / len(powers))))
    groups = []
    if cell.inputs:
        for state, power in powers.items():
            levels = list(zip(cell.inputs, (int(bit) for bit in state)))
            groups.append(Group("leakage_power", [], [Attribute("value", number(power)),
                                                      Attribute("when", when(levels))]))
    groups += pg_pins()
    for pin in cell.inputs:
        groups.append(input_pin(cell, pin, charges, leakage, corner.vdd, pin in cell.logic.codes))
    for output in cell.outputs:
        groups.append(output_pin(cell, output, results, corner))
    return Group("cell", [cell.name], attributes, groups)


def templates():
    """The delay template, and the energy template with the variables that Liberty gives power tables."""
    indices = [Attribute("index_1", [row(ch.SLEWS_NS)]),
               Attribute("index_2", [row([load / 1000 for load in ch.LOADS_FF])])]
    delay = [Attribute("variable_1", SLEW_AXIS), Attribute("variable_2", LOAD_AXIS)]
    energy = [Attribute("variable_1", ENERGY_SLEW_AXIS), Attribute("variable_2", LOAD_AXIS)]
    return [Group("lu_table_template", [DELAY_TEMPLATE], delay + indices),
            Group("power_lut_template", [ENERGY_TEMPLATE], energy + list(indices))]


def library(name, corner, cells, results):
    """The library group of one corner."""
    vdd, temp = number(corner.vdd), number(corner.temp)
    attributes = [
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", EscapedString("1ns")),
        Attribute("voltage_unit", EscapedString("1V")),
        Attribute("current_unit", EscapedString("1uA")),
        Attribute("leakage_power_unit", EscapedString("1pW")),
        Attribute("pulling_resistance_unit", EscapedString("1kohm")),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("voltage_map", ["VDD", vdd]),
        Attribute("voltage_map", ["VSS", "0"]),
        Attribute("nom_process", "1"),
        Attribute("nom_temperature", temp),
        Attribute("nom_voltage", vdd),
        Attribute("default_operating_conditions", corner.name),
        Attribute("input_threshold_pct_rise", number(ch.DELAY_AT * 100)),
        Attribute("input_threshold_pct_fall", number(ch.DELAY_AT * 100)),
        Attribute("output_threshold_pct_rise", number(ch.DELAY_AT * 100)),
        Attribute("output_threshold_pct_fall", number(ch.DELAY_AT * 100)),
        Attribute("slew_lower_threshold_pct_rise", number(ch.SLEW_FROM * 100)),
        Attribute("slew_lower_threshold_pct_fall", number(ch.SLEW_FROM * 100)),
        Attribute("slew_upper_threshold_pct_rise", number(ch.SLEW_TO * 100)),
        Attribute("slew_upper_threshold_pct_fall", number(ch.SLEW_TO * 100)),
        Attribute("slew_derate_from_library", "1"),
        Attribute("default_max_transition", number(ch.SLEWS_NS[-1])),
        Attribute("default_input_pin_cap", "0"),
        Attribute("default_output_pin_cap", "0"),
        Attribute("default_inout_pin_cap", "0"),
        Attribute("default_leakage_power_density", "0"),
        Attribute("default_cell_leakage_power", "0"),
        Attribute("default_fanout_load", "1"),
    ]
    groups = [Group("operating_conditions", [corner.name], [Attribute("process", "1"),
                                                             Attribute("temperature", temp),
                                                             Attribute("voltage", vdd)]),
              *templates(),
              *(cell_group(cell, results, corner) for cell in cells)]
    return Group("library", [name], attributes, groups)


def write(path, group, command):
    """Writes a library group with a header that names the command that made it."""
    text = (f"/* {group.args[0]}: Kadelo cells, characterised by {command}\n"
            f"   from the netlists that signoff extract writes; rebuilt, not edited. */\n\n")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text + str(group) + "\n")


def read(path):
    """A Liberty file's library group, or a BuildError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"no Liberty file at {path}")
    try:
        group = parse_liberty(path.read_text())
    except Exception as error:
        raise BuildError(f"{path} can't be read as Liberty: {type(error).__name__}: {error}") from None
    if group.group_name != "library":
        raise BuildError(f"{path} holds a {group.group_name} group where a library must be")
    return group


# reading

PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# each unit attribute, its symbol and the unit that unit_scale() gives it in (ps, fF, pW)
UNITS = {"time_unit": ("s", 1e-12), "capacitive_load_unit": ("f", 1e-15), "leakage_power_unit": ("w", 1e-12)}


def text(value):
    """An attribute value as plain text, quotes removed."""
    return str(getattr(value, "value", value)).strip()


def only(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise BuildError(f"{where} gives {len(values)} {key} where one must be")
    return values[0]


def real(group, key, where):
    value = only(group, key, where)
    try:
        found = float(text(value))
    except ValueError:
        raise BuildError(f"{where} gives {key} as {text(value)!r}, which is no number") from None
    if not math.isfinite(found):
        raise BuildError(f"{where} gives {key} as {text(value)!r}, which is no finite number")
    return found


def unit(value, symbol, key, where):
    """One unit in SI from Liberty's text for it, such as "1ns", "10ps", "1nW" or (1, pf)."""
    if isinstance(value, list):
        if len(value) != 2:
            raise BuildError(f"{where} gives {key} as {value}, not (number, unit)")
        value = f"{text(value[0])}{text(value[1])}"
    found = re.fullmatch(r"\s*([0-9]+(?:\.[0-9]*)?)\s*([munpf]?)" + symbol + r"\s*", text(value).lower())
    if not found:
        raise BuildError(f"{where} gives {key} as {text(value)!r}, which can't be read as a unit")
    return float(found.group(1)) * PREFIXES[found.group(2)]


def unit_scale(group, key, where):
    """The library's unit of key in ps, fF or pW."""
    symbol, target = UNITS[key]
    # rounded, so that a unit of 1ns gives exactly 1000 ps
    return float(f"{unit(only(group, key, where), symbol, key, where) / target:.12g}")


@dataclasses.dataclass
class Table:
    """A table in the library's units over slews and loads: values[slew][load]."""
    slews: list
    loads: list
    values: list


def read_table(library, timing, kind, where):
    """The one table kind of a timing group, slews first whatever the order of its template's variables."""
    groups = timing.get_groups(kind)
    if len(groups) != 1:
        raise BuildError(f"{where} has {len(groups)} {kind} tables where one must be")
    table = groups[0]
    name = text(table.args[0]) if table.args else ""
    templates = library.get_groups("lu_table_template", name)
    if len(templates) != 1:
        raise BuildError(f"{where}: {kind} names the template {name!r}, which its library doesn't define once")
    template = templates[0]
    variables = [text(only(template, f"variable_{n}", f"{where}: template {name}")) for n in (1, 2)]
    if sorted(variables) != sorted((SLEW_AXIS, LOAD_AXIS)):
        raise BuildError(f"{where}: template {name} has the axes {variables}, not {SLEW_AXIS} and {LOAD_AXIS}")

    def array(key):
        source = table if key in table else template
        if key not in source:
            raise BuildError(f"{where}: {kind} has no {key}")
        try:
            return source.get_array(key).tolist()
        except Exception as error:
            raise BuildError(f"{where}: the {key} of {kind} can't be read: {error}") from None

    first, second, values = array("index_1"), array("index_2"), array("values")
    if len(first) != 1 or len(second) != 1:
        raise BuildError(f"{where}: an index of {kind} is not one row")
    first, second = first[0], second[0]
    if len(values) != len(first) or any(len(line) != len(second) for line in values):
        raise BuildError(f"{where}: {kind} holds {len(values)} rows for a {len(first)} x {len(second)} table")
    if variables[0] == LOAD_AXIS:
        first, second = second, first
        values = [list(line) for line in zip(*values)]
    for axis in (first, second):
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
            raise BuildError(f"{where}: an index of {kind} is not two or more rising values")
    if not all(math.isfinite(value) for line in values for value in line):
        raise BuildError(f"{where}: {kind} holds a value that is not a finite number")
    return Table(first, second, values)
