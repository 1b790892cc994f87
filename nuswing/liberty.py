# Liberty writer and reader

import re
from dataclasses import dataclass

from . import logic
from .spice import NUMBER

# Liberty units: ns, pF, pW, and pJ for internal energy
SECONDS = 1e9
FARADS = 1e12
WATTS = 1e12
JOULES = 1e12


class LibertyError(ValueError):
    pass


@dataclass
class CellFigures:
    cell: object
    area: float
    static: dict | None
    arcs: dict


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row(values, scale):
    return ", ".join(number(value * scale) for value in values)


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, grid, values, scale, indent):
    pad = " " * indent
    rows = [f'{pad}    "{row(line, scale)}"' for line in values]
    return ([f"{pad}{name} ({template}) {{", f"{pad}  index_1 ({index(grid.slews)});", f"{pad}  index_2 ({index(grid.loads)});",
             f"{pad}  values ( \\"] + [line + (", \\" if k < len(rows) - 1 else " \\") for k, line in enumerate(rows)]
            + [f"{pad}  );", f"{pad}}}"])


def templates(cells):
    lines = []
    for figures in cells:
        grid = figures.cell.grid
        if grid is None or not figures.arcs:
            continue
        name = figures.cell.name
        lines += [f"  lu_table_template (delay_{name}) {{", "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;", f"    index_1 ({index(grid.slews)});",
                  f"    index_2 ({index(grid.loads)});", "  }",
                  f"  power_lut_template (energy_{name}) {{", "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;", f"    index_1 ({index(grid.slews)});",
                  f"    index_2 ({index(grid.loads)});", "  }"]
    return lines


def scalar(name, value):
    return [f"        {name} (scalar) {{", f'          values ("{number(value)}");', "        }"]


def input_pin(pin, figures, analog=None):
    static = figures.static
    direction = analog or "input"
    lines = [f"    pin ({pin}) {{", f"      direction : {direction};"]
    if analog:
        lines.append("      is_analog : true;")
    capacitance = static["capacitance"].get(pin) if static else None
    if capacitance:
        rise, fall = capacitance["rise"], capacitance["fall"]
        lines += [f"      capacitance : {number(max(rise, fall) * FARADS)};",
                  f"      rise_capacitance : {number(rise * FARADS)};", f"      fall_capacitance : {number(fall * FARADS)};"]
    for side, energy in sorted((static or {}).get("energy", {}).get(pin, {}).items()):
        lines += ["      internal_power () {"] + ([f'        when : "{side}";'] if side else [])
        lines += scalar("rise_power", energy["rise"] * JOULES) + scalar("fall_power", energy["fall"] * JOULES) + ["      }"]
    return lines + ["    }"]


def output_pin(pin, function, figures):
    cell = figures.cell
    lines = [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";']
    if cell.max_capacitance is not None:
        lines.append(f"      max_capacitance : {number(cell.max_capacitance)};")
    name = cell.name
    for related in cell.inputs:
        arcs = {edge: figures.arcs.get((related, pin, edge)) for edge in ("rise", "fall")}
        if not all(arcs.values()):
            continue
        senses = [sense for _, sense in logic.sensitising(function, related, cell.inputs)]
        lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {logic.timing_sense(senses)};",
                  "        timing_type : combinational;"]
        lines += table("cell_rise", f"delay_{name}", cell.grid, arcs["rise"]["delay"], SECONDS, 8)
        lines += table("rise_transition", f"delay_{name}", cell.grid, arcs["rise"]["slew"], SECONDS, 8)
        lines += table("cell_fall", f"delay_{name}", cell.grid, arcs["fall"]["delay"], SECONDS, 8)
        lines += table("fall_transition", f"delay_{name}", cell.grid, arcs["fall"]["slew"], SECONDS, 8)
        lines.append("      }")
    for related in cell.inputs:
        arcs = {edge: figures.arcs.get((related, pin, edge)) for edge in ("rise", "fall")}
        if not all(arcs.values()):
            continue
        lines += ["      internal_power () {", f'        related_pin : "{related}";']
        lines += table("rise_power", f"energy_{name}", cell.grid, arcs["rise"]["energy"], JOULES, 8)
        lines += table("fall_power", f"energy_{name}", cell.grid, arcs["fall"]["energy"], JOULES, 8)
        lines.append("      }")
    return lines + ["    }"]


def cell_group(figures):
    cell, static = figures.cell, figures.static
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(figures.area)};"]

    # Keep synthesis and the resizer off cells that are placed by hand
    lines += ["    dont_touch : true;", "    dont_use : true;"]
    leakage = static["leakage"] if static else {}
    states = [state for state in leakage if cell.leakage_when is None or state in cell.leakage_when]
    if states:
        mean = sum(leakage[state] for state in states) / len(states)
        lines.append(f"    cell_leakage_power : {number(mean * WATTS)};")
        for state in states:
            lines += ["    leakage_power () {", f"      value : {number(leakage[state] * WATTS)};"]
            lines += ([f'      when : "{state}";'] if state else []) + ["    }"]
    else:
        lines.append("    cell_leakage_power : 0;")
    for pin in cell.inputs:
        lines += input_pin(pin, figures)
    for pin, (direction, _) in cell.analog.items():
        lines += input_pin(pin, figures, direction)
    for pin, function in cell.outputs.items():
        lines += output_pin(pin, function, figures)
    return lines + ["  }"]


def library(lib, corner, cells, command):
    name = f"{lib.name}_{corner.name}"
    lines = [f"/* Generated by {command}; do not edit. */",
             f"/* {lib.about}; {corner.process} at {corner.vdd:g} V and {corner.temp:g} C, on the netlists of signoff extract */",
             f"library ({name}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";', '  time_unit : "1ns";', '  voltage_unit : "1V";']
    for edge in ("rise", "fall"):
        lines.append(f"  input_threshold_pct_{edge} : {number(lib.threshold)};")
    for edge in ("rise", "fall"):
        lines.append(f"  output_threshold_pct_{edge} : 50;")
    for edge in ("rise", "fall"):
        lines += [f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {number(corner.temp)};",
              f"  nom_voltage : {number(corner.vdd)};", f"  operating_conditions ({corner.name}) {{", "    process : 1;",
              f"    temperature : {number(corner.temp)};", f"    voltage : {number(corner.vdd)};", "  }",
              f"  default_operating_conditions : {corner.name};"]
    lines += templates(cells)
    for figures in cells:
        lines += cell_group(figures)
    return "\n".join(lines + ["}"]) + "\n"


# reader

TOKENS = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}();:,]|\\\n|[^\s{}();:,"]+', re.DOTALL)


def _tokens(text):
    return [token for token in TOKENS.findall(text) if not token.startswith("/*") and token != "\\\n"]


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict
    groups: list

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.args)} holds {len(found)} groups {kind} {name or ''}".rstrip())
        return found[0]


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    tokens = _tokens(text)
    position = 0

    def group(kind):
        nonlocal position
        if tokens[position] != "(":
            raise LibertyError(f"group {kind} has no argument list")
        position += 1
        args = []
        while tokens[position] != ")":
            if tokens[position] != ",":
                args.append(_unquote(tokens[position]))
            position += 1
        position += 1
        if tokens[position] != "{":
            raise LibertyError(f"group {kind} ({', '.join(args)}) has no body")
        position += 1
        found = Group(kind, args, {}, [])
        while tokens[position] != "}":
            name = tokens[position]
            position += 1
            if tokens[position] == ":":
                position += 1
                found.attributes[name] = _unquote(tokens[position])
                position += 1
                if tokens[position] == ";":
                    position += 1
            elif tokens[position] == "(":
                start = position
                depth = 0
                while True:
                    if tokens[position] == "(":
                        depth += 1
                    elif tokens[position] == ")":
                        depth -= 1
                        if depth == 0:
                            break
                    position += 1
                if position + 1 < len(tokens) and tokens[position + 1] == "{":
                    position = start
                    found.groups.append(group(name))
                else:
                    found.attributes.setdefault(name, []).append([_unquote(token) for token in tokens[start + 1:position] if token != ","])
                    position += 1
                    if tokens[position] == ";":
                        position += 1
            else:
                raise LibertyError(f"unexpected {tokens[position]!r} after {name}")
        position += 1
        return found

    try:
        if not tokens or tokens[0] != "library":
            raise LibertyError("the text does not open with a library group")
        position = 1
        top = group("library")
    except IndexError:
        raise LibertyError("the Liberty text ends inside a group") from None
    if position != len(tokens):
        raise LibertyError("text follows the library group")
    return top


def numbers(text):
    values = [float(value) for value in re.findall(NUMBER, text)]
    if not values:
        raise LibertyError(f"no numbers in {text!r}")
    return values


def lookup(group):
    """The index and values of one table group, as lists of floats."""
    try:
        first = numbers(group.attributes["index_1"][0][0])
        second = numbers(group.attributes["index_2"][0][0])
        rows = [numbers(line) for line in group.attributes["values"][0]]
    except (KeyError, IndexError):
        raise LibertyError(f"table {group.kind} lacks an index or values") from None
    if len(rows) != len(first) or any(len(line) != len(second) for line in rows):
        raise LibertyError(f"table {group.kind} has {len(rows)} rows for {len(first)} slews or rows of the wrong length")
    return first, second, rows
