import ast
import math

from ..liberty import Attr, Comment, Complex, Group, LibertyError, Value, header_only

KEEP_CELL = ["area", "cell_footprint", "dont_touch", "dont_use"]
KEEP_PIN = ["direction", "function", "three_state", "clock", "related_power_pin",
            "related_ground_pin", "power_down_function"]
DROP_HEADER = ["lu_table_template", "power_lut_template", "normalized_driver_waveform"]
DROP_HEADER_ATTRIBUTES = ["comment", "date", "revision"]  # the kit's remarks on its own file
LEVEL_GROUPS = ["input_voltage", "output_voltage"]
SUPPLY_NAMES = {"VDD", "VSS", "VCC"}  # Liberty's own names in level expressions
TABLE_ORDER = ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]


def fmt(value):
    return f"{value:.7g}"


def listing(values):
    return Value(", ".join(fmt(value) for value in values), quoted=True)


def corner_header(kit_library, name, corner, max_slew, generator, defaults=None):
    """The kit's header without its comments, renamed and set to the corner's supply and
    temperature. defaults: {name: Value} of the cell's own library where they differ from the
    kit header's."""
    header = header_only(kit_library)
    header.names = [Value(name, quoted=True)]
    header.before = [Comment(f"/* {generator} */")]
    header.after = []
    header.children = [child for child in header.children
                       if not (type(child) is Group and child.kind in DROP_HEADER)
                       and not (type(child) is Attr and child.name in DROP_HEADER_ATTRIBUTES)]
    strip_comments(header)

    nominal = kit_library.attr("nom_voltage")
    supplies = SUPPLY_NAMES | {child.values[0].text for child in header.complexes("voltage_map")}
    for child in header.children:
        if type(child) is Group and child.kind == "operating_conditions":
            child.names = [Value(corner.name, quoted=True)]
            child.set_attr("voltage", fmt(corner.vdd))
            child.set_attr("temperature", fmt(corner.temp))
        if type(child) is Complex and child.name == "voltage_map" and float(child.values[1].text) != 0:
            child.values[1] = Value(fmt(corner.vdd))
        if type(child) is Group and child.kind in LEVEL_GROUPS:
            for level in child.children:
                if type(level) is Attr:
                    path = f"{child.kind}[{child.name}]/{level.name}"
                    level.value = corner_level(level.value, nominal, corner.vdd, supplies, path)
    for default, value in (defaults or {}).items():
        header.set_attr(default, value.text, value.quoted)
    header.set_attr("default_operating_conditions", corner.name, quoted=True)
    header.set_attr("nom_voltage", fmt(corner.vdd))
    header.set_attr("nom_temperature", fmt(corner.temp))
    header.set_attr("default_max_transition", fmt(max_slew))
    return header


def strip_comments(group):
    group.children = [child for child in group.children if type(child) is not Comment]
    for child in group.children:
        if type(child) is Group:
            strip_comments(child)


def corner_level(value, nominal, vdd, supplies, path):
    """A level of an input_voltage or output_voltage group at supply `vdd`. A level at the kit's
    nominal supply becomes vdd and one between the rails scales with it; one beyond a rail keeps
    its distance from that rail. An expression in the supply names is left as it is."""
    try:
        level = float(value.text)
    except ValueError:
        level = None
    if level is None or not math.isfinite(level):
        if not is_supply_expression(value.text, supplies):
            raise LibertyError(f"{path}: {value.text!r} is neither a number nor an expression "
                               f"in {', '.join(sorted(supplies))}")
        return value
    if nominal is None or nominal.number() <= 0:
        raise LibertyError(f"{path}: the kit header has no positive nom_voltage to scale {value.text} from")
    nominal = nominal.number()
    if level < 0:
        return value
    if level > nominal:
        return Value(fmt(vdd + level - nominal), value.quoted)
    return Value(fmt(level * vdd / nominal), value.quoted)


def is_supply_expression(text, supplies):
    """Arithmetic of numbers and supply names that names at least one supply."""
    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        return False
    named = False
    for node in ast.walk(tree):
        if type(node) is ast.Name:
            if node.id not in supplies:
                return False
            named = True
        elif not isinstance(node, (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Load, ast.Add, ast.Sub,
                                   ast.Mult, ast.Div, ast.UAdd, ast.USub)):
            if not (type(node) is ast.Constant and type(node.value) in (int, float)):
                return False
    return named


def template(rows, columns):
    group = Group("lu_table_template", [Value(template_name(rows, columns), quoted=True)])
    group.append(Attr("variable_1", Value("input_net_transition", quoted=True)))
    group.append(Attr("variable_2", Value("total_output_net_capacitance", quoted=True)))
    group.append(Complex("index_1", [listing(range(1, rows + 1))]))
    group.append(Complex("index_2", [listing(range(1, columns + 1))]))
    return group


def template_name(rows, columns):
    return f"ovm_delay_{rows}x{columns}"


def table(kind, slews, loads, values):
    return lookup_table(kind, template_name(len(slews), len(loads)), slews, loads, values)


def lookup_table(kind, template, first, second, values):
    group = Group(kind, [Value(template, quoted=True)])
    group.append(Complex("index_1", [listing(first)]))
    group.append(Complex("index_2", [listing(second)]))
    rows = [Value(", ".join(fmt(value) for value in row), quoted=True, br=True) for row in values]
    rows[-1].br = False
    group.append(Complex("values", rows))
    return group


def scaled(tables, time_unit):
    return {kind: tables[kind] / time_unit for kind in TABLE_ORDER if kind in tables}


def timing_group(pin, sense, when, tables, slews, loads, timing_type="combinational"):
    group = Group("timing")
    group.append(Attr("related_pin", Value(pin, quoted=True)))
    group.append(Attr("timing_sense", Value(sense, quoted=True)))
    group.append(Attr("timing_type", Value(timing_type, quoted=True)))
    if when:
        group.append(Attr("when", Value(when, quoted=True)))
    for kind in TABLE_ORDER:
        if kind in tables:
            group.append(table(kind, slews, loads, tables[kind]))
        elif timing_type == "three_state_disable" and kind.endswith("_transition"):
            group.append(zero_table(kind))
    return group


def zero_table(kind):
    """A disable edge ends at no driven level, so its transitions are scalar zeros. OpenSTA warns
    when they are missing, and the tail's own slew would follow the pull resistor and overrule
    the enable slew at the pin."""
    group = Group(kind, [Value("scalar", quoted=True)])
    group.append(Complex("values", [Value("0", quoted=True)]))
    return group


def cell_group(kit_cell, result, time_unit, cap_unit, output_capacitance=None):
    """Interface from the kit's cell, every figure from our tables (given in SI units).
    output_capacitance: {pin: farads} for three-state outputs, measured with the driver off."""
    output_capacitance = output_capacitance or {}
    cell = Group("cell", [Value(kit_cell.name, quoted=True)])
    for child in kit_cell.children:
        if type(child) is Attr and child.name in KEEP_CELL:
            cell.append(Attr(child.name, child.value))
    for pg_pin in kit_cell.groups("pg_pin"):
        cell.append(pg_pin.copy())

    by_pin = {}
    for arc in result.pins:
        by_pin.setdefault(arc.pin, arc)
    templates = set()
    for kit_pin in kit_cell.groups("pin"):
        pin = Group("pin", [Value(kit_pin.name, quoted=True)])
        for child in kit_pin.children:
            if type(child) is Attr and child.name in KEEP_PIN:
                pin.append(Attr(child.name, child.value))
        direction = kit_pin.attr("direction").text
        if direction == "input":
            arc = by_pin[kit_pin.name]
            rise, fall = arc.rise_capacitance / cap_unit, arc.fall_capacitance / cap_unit
            pin.append(Attr("capacitance", Value(fmt((rise + fall) / 2))))
            pin.append(Attr("rise_capacitance", Value(fmt(rise))))
            pin.append(Attr("fall_capacitance", Value(fmt(fall))))
            pin.append(Attr("max_transition", Value(fmt(arc.slews[-1] / time_unit))))
        else:
            if kit_pin.name in output_capacitance:
                pin.append(Attr("capacitance", Value(fmt(output_capacitance[kit_pin.name] / cap_unit))))
            pin.append(Attr("max_capacitance", Value(fmt(max(arc.loads[-1] for arc in result.pins) / cap_unit))))
            for arc in result.pins:
                if arc.output != kit_pin.name:
                    continue
                slews = [slew / time_unit for slew in arc.slews]
                loads = [load / cap_unit for load in arc.loads]
                templates.add((len(slews), len(loads)))
                if len(arc.states) > 1:
                    for index, state in enumerate(arc.states):
                        pin.append(timing_group(arc.pin, state.sense, state.when,
                                                scaled(arc.tables[index], time_unit), slews, loads,
                                                state.timing_type))
                default = {kind: arc.default(kind) for kind in TABLE_ORDER if kind in arc.tables[0]}
                senses = {state.sense for state in arc.states}
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                pin.append(timing_group(arc.pin, sense, None, scaled(default, time_unit), slews, loads,
                                        arc.states[0].timing_type))
        cell.append(pin)
    return cell, templates


def cell_library(header, kit_cell, result, time_unit, cap_unit, output_capacitance=None):
    """A library of one cell, with the table templates it uses."""
    cell, templates = cell_group(kit_cell, result, time_unit, cap_unit, output_capacitance)
    return assemble(header, [template(rows, columns) for rows, columns in templates], cell)


def assemble(header, templates, cell):
    """The header with the table templates ahead of its library_features, largest first, and the
    cell last."""
    library = header.copy()
    position = next((number for number, child in enumerate(library.children)
                     if type(child) is Complex and child.name == "library_features"), len(library.children))
    for group in sorted(templates, key=template_size):
        library.children.insert(position, group.copy())
    library.append(cell)
    return library


def template_size(group):
    return tuple(len(group.complexes(index)[0].values[0].floats()) for index in ("index_1", "index_2"))
