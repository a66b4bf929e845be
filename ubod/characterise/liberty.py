"""Liberty of the ub cells at one corner, from the characteriser's tables."""
import re
from pathlib import Path

from . import decks, pulses

GENERATOR = "python3 -m ubod.characterise"


def numbers(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


def table(kind, template, rows, scale, pad):
    """A 2-D table over slew and load, or a 1-D one over slew."""
    lines = [f"{kind} ({template}) {{"]
    if isinstance(rows[0], list):
        body = ", \\\n".join(f"{pad}    \"{numbers(row, scale)}\"" for row in rows)
        lines.append(f"  values ( \\\n{body} \\\n{pad}  );")
    else:
        lines.append(f"  values (\"{numbers(rows, scale)}\");")
    lines.append("}")
    return [pad + line for line in lines]


def area(lef):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{lef} has no SIZE")
    return float(match[1]) * float(match[2])


def nodes(cell):
    """The statetable's internal node for each output: IQ for one, IQ1, IQ2 for more."""
    if len(cell.outputs) == 1:
        return {cell.outputs[0]: "IQ"}
    return {output: f"IQ{number}" for number, output in enumerate(cell.outputs, start=1)}


def statetable(cell):
    held = " ".join("-" for _ in cell.outputs)
    rows = ", ".join(f"{' '.join(levels)} : {held} : {' '.join(after)}" for levels, after in cell.statetable())
    names = " ".join(nodes(cell).values())
    return [f"    statetable (\"{' '.join(cell.inputs)}\", \"{names}\") {{", f"      table : \"{rows}\";", "    }"]


def pulse_groups(cell, pin, widths):
    """min_pulse_width of the pin in each state that bounds it: rise_constraint for a high pulse, fall for a low one."""
    lines = []
    for pulse, row in widths.items():
        if pulse.pin != pin:
            continue
        when = pulse.when(cell)
        kind = "rise_constraint" if pulse.level(cell) else "fall_constraint"
        lines += ["      timing () {", f"        related_pin : \"{pin}\";", "        timing_type : min_pulse_width;",
                  f"        when : \"{when}\";", f"        sdf_cond : \"{sdf(when)}\";"]
        lines += table(kind, "pulse_slew", row, 1e-9, "        ")
        lines.append("      }")
    return lines


def cell_group(cell, result, lef, widths=None):
    lines = [f"  cell ({cell.name}) {{", f"    area : {area(lef):.6g};",
             f"    cell_leakage_power : {sum(result.leakage.values()) / len(result.leakage) / 1e-12:.6g};"]
    for when, watts in result.leakage.items():
        lines += ["    leakage_power () {", f"      when : \"{when}\";", f"      value : {watts / 1e-12:.6g};", "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    lines += statetable(cell)
    for pin in cell.inputs:
        farads = result.capacitance[pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      capacitance : {(farads[0] + farads[1]) / 2 / 1e-12:.6g};",
                  f"      rise_capacitance : {farads[1] / 1e-12:.6g};", f"      fall_capacitance : {farads[0] / 1e-12:.6g};"]
        for (owner, when), edges in sorted(result.input_energy.items()):
            if owner != pin:
                continue
            lines += ["      internal_power () {", f"        when : \"{when}\";"]
            for edge, kind in ((1, "rise_power"), (0, "fall_power")):
                if edge in edges:
                    lines += table(kind, "energy_slew", edges[edge], 1e-12, "        ")
            lines.append("      }")
        lines += pulse_groups(cell, pin, widths or {})
        lines.append("    }")
    for output, node in nodes(cell).items():
        lines += [f"    pin ({output}) {{", "      direction : output;", "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      state_function : \"{node}\";", f"      internal_node : \"{node}\";",
                  f"      max_capacitance : {decks.LOADS[-1] / 1e-12:g};"]
        arcs = [arc for arc in result.arcs if arc.pin == output]
        for arc in arcs:
            word = "rise" if arc.edge else "fall"
            lines += ["      timing () {", f"        related_pin : \"{arc.related}\";", f"        timing_sense : {arc.sense};",
                      "        timing_type : combinational;", f"        when : \"{arc.when}\";", f"        sdf_cond : \"{sdf(arc.when)}\";"]
            lines += table(f"cell_{word}", "delay_slew_load", arc.delay, 1e-9, "        ")
            lines += table(f"{word}_transition", "delay_slew_load", arc.slew, 1e-9, "        ")
            lines.append("      }")
        for arc in arcs:
            word = "rise" if arc.edge else "fall"
            lines += ["      internal_power () {", f"        related_pin : \"{arc.related}\";", f"        when : \"{arc.when}\";"]
            lines += table(f"{word}_power", "energy_slew_load", arc.energy, 1e-12, "        ")
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def sdf(when):
    return " && ".join(f"{term.lstrip('!')} == 1'b{0 if term.startswith('!') else 1}" for term in when.split("&"))


def library(corner, groups):
    name = f"ubod_{corner.name}"
    slews, loads = numbers(decks.SLEWS, 1e-9), numbers(decks.LOADS, 1e-12)
    lines = [f"/* generated by {GENERATOR}: ngspice on the extracted netlists at {corner.name} */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  time_unit : \"1ns\";",
             "  voltage_unit : \"1V\";",
             "  current_unit : \"1uA\";",
             "  pulling_resistance_unit : \"1kohm\";",
             "  leakage_power_unit : \"1pW\";",
             "  capacitive_load_unit (1, pf);",
             "  input_threshold_pct_rise : 50;",
             "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_derate_from_library : 1;",
             "  default_max_transition : 2.5074;",
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};",
             f"  voltage_map (VDD, {corner.vdd:g});",
             "  voltage_map (VSS, 0);",
             f"  operating_conditions ({corner.name}) {{",
             "    process : 1;",
             f"    temperature : {corner.temp:g};",
             f"    voltage : {corner.vdd:g};",
             "  }",
             f"  default_operating_conditions : {corner.name};",
             "  lu_table_template (delay_slew_load) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 (\"{slews}\");",
             f"    index_2 (\"{loads}\");",
             "  }",
             "  power_lut_template (energy_slew_load) {",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 (\"{slews}\");",
             f"    index_2 (\"{loads}\");",
             "  }",
             "  power_lut_template (energy_slew) {",
             "    variable_1 : input_transition_time;",
             f"    index_1 (\"{slews}\");",
             "  }",
             "  lu_table_template (pulse_slew) {",
             "    variable_1 : related_pin_transition;",
             f"    index_1 (\"{numbers(pulses.SLEWS, 1e-9)}\");",
             "  }"]
    for group in groups:
        lines += group
    return "\n".join(lines + ["}"]) + "\n"


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, name):
        self.kind, self.name, self.attributes, self.groups = kind, name, {}, []

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|(\\\n)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text):
    at = 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            if text[at:].strip():
                raise LibertyError(f"unreadable Liberty near {text[at:at + 40]!r}")
            return
        at = match.end()
        if match[1] or match[2]:
            continue
        word = match[3] or match[4] or match[5]
        if word:
            yield word


def read(path):
    """The library group of a Liberty file: groups with their simple and complex attributes."""
    words = list(tokens(Path(path).read_text()))
    root, stack, at = Group("file", ""), [], 0
    current = root
    while at < len(words):
        word = words[at]
        if word == "}":
            if not stack:
                raise LibertyError(f"{path}: unbalanced braces")
            current = stack.pop()
            at += 1
        elif at + 1 < len(words) and words[at + 1] == ":":
            end = words.index(";", at)
            current.attributes[word] = " ".join(words[at + 2:end]).strip('"')
            at = end + 1
        elif at + 1 < len(words) and words[at + 1] == "(":
            close = words.index(")", at)
            values = [value.strip('"') for value in words[at + 2:close] if value != ","]
            if close + 1 < len(words) and words[close + 1] == "{":
                group = Group(word, ",".join(values))
                current.groups.append(group)
                stack.append(current)
                current = group
                at = close + 2
            else:
                current.attributes.setdefault(word, []).append(values)
                at = close + 2 if close + 1 < len(words) and words[close + 1] == ";" else close + 1
        else:
            raise LibertyError(f"{path}: unexpected {word!r}")
    if stack:
        raise LibertyError(f"{path}: unbalanced braces")
    libraries = root.all("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path} holds {len(libraries)} library groups")
    return libraries[0]


def values(group):
    """A table's values as rows of floats."""
    rows = group.attributes.get("values")
    if not rows:
        raise LibertyError(f"{group.kind} has no values")
    return [[float(number) for number in text.split(",")] for text in rows[0]]
