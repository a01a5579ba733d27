import numpy as np

from . import kit, logic
from .interp import InterpolationError, bilinear, largest_load
from .corners import Corner

COPIED = ("delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
          "pulling_resistance_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
          "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
          "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
          "slew_derate_from_library", "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
          "default_output_pin_cap", "default_leakage_power_density", "default_cell_leakage_power")
QUOTED = {"delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
          "pulling_resistance_unit"}
PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
           ("VPWR", "primary_power", "VPB"))


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.7g}"


def numbers(values):
    return ", ".join(number(v) for v in values)


def library_name(corner):
    return f"ridge_hd__{corner.name}"


def written_tables(result, arc):
    """(state, table, timing_sense, when) of every timing group that an arc writes.

    A non-unate arc writes a table for each side state under its `when` and the pointwise slowest without one. A
    unate arc with several side states writes the pointwise slowest alone, and one with a single state its table."""
    if arc.conditional:
        found = [(state, result.tables[state.label], state.sense, state.when) for state in arc.states]
        return found + [(arc.states[0], result.defaults[(arc.pin, arc.output)], "non_unate", "")]
    if len(arc.states) > 1:
        return [(arc.states[0], result.defaults[(arc.pin, arc.output)], arc.sense, "")]
    return [(arc.states[0], result.tables[arc.states[0].label], arc.sense, "")]


class Writer:
    def __init__(self, corner: Corner, header, command):
        self.corner = corner
        self.header = header
        self.command = command
        self.lines = []
        self.templates = {}

    def emit(self, depth, text):
        self.lines.append("    " * depth + text)

    def _template(self, kind, rows, columns):
        name = f"{kind}_{rows}x{columns}"
        self.templates[name] = (kind, rows, columns)
        return name

    def _table(self, depth, group, template, table, values, scale):
        values = np.asarray(values, dtype=float)
        if values.shape != (len(table.slews), len(table.loads)):
            raise LibertyError(f"{group} table of shape {values.shape} does not match its indices "
                               f"({len(table.slews)}, {len(table.loads)})")
        if not np.all(np.isfinite(values)):
            raise LibertyError(f"{group} table holds a non-finite value")
        self.emit(depth, f'{group} ("{template}") {{')
        self.emit(depth + 1, f'index_1 ("{numbers(table.slews / self.header.time)}");')
        self.emit(depth + 1, f'index_2 ("{numbers(table.loads / self.header.capacitance)}");')
        rows = [f'"{numbers(row / scale)}"' for row in values]
        self.emit(depth + 1, "values (" + rows[0] + (", \\" if len(rows) > 1 else ");"))
        for index, row in enumerate(rows[1:], 1):
            self.emit(depth + 2, row + (", \\" if index < len(rows) - 1 else ");"))
        self.emit(depth, "}")

    def cell(self, result):
        h = self.header
        self.emit(1, f'cell ("{kit.full_name(result.cell)}") {{')
        self.emit(2, f"area : {number(kit.cell_area(result.cell))};")
        leak = result.states.leakage
        self.emit(2, f"cell_leakage_power : {number(np.mean(list(leak.values())) / h.leakage_power)};")
        for vector, power in sorted(leak.items()):
            self.emit(2, "leakage_power () {")
            self.emit(3, f'when : "{logic.when_text(dict(zip(result.inputs, vector)))}";')
            self.emit(3, f"value : {number(power / h.leakage_power)};")
            self.emit(2, "}")
        for name, kind, related in PG_PINS:
            self.emit(2, f'pg_pin ("{name}") {{')
            self.emit(3, f"pg_type : {kind};")
            if related:
                self.emit(3, f'related_bias_pin : "{related}";')
            else:
                self.emit(3, "physical_connection : device_layer;")
            self.emit(3, f'voltage_name : "{name}";')
            self.emit(2, "}")
        for pin in result.inputs:
            cap = result.capacitance.get(pin)
            self.emit(2, f'pin ("{pin}") {{')
            self.emit(3, "direction : input;")
            if cap:
                rise, fall = cap["rise"] / h.capacitance, cap["fall"] / h.capacitance
                self.emit(3, f"capacitance : {number((rise + fall) / 2)};")
                self.emit(3, f"rise_capacitance : {number(rise)};")
                self.emit(3, f"fall_capacitance : {number(fall)};")
            self.emit(3, f"max_transition : {number(self.limit / h.time)};")
            self.emit(3, 'related_power_pin : "VPWR";')
            self.emit(3, 'related_ground_pin : "VGND";')
            self.emit(2, "}")
        for output in result.outputs:
            self._output(result, output)
        self.emit(1, "}")

    def _arc(self, depth, state, table, sense, when):
        h = self.header
        shape = (len(table.slews), len(table.loads))
        delay = self._template("delay", *shape)
        energy = self._template("energy", *shape)
        self.emit(depth, "timing () {")
        self.emit(depth + 1, f'related_pin : "{state.pin}";')
        self.emit(depth + 1, f"timing_sense : {sense};")
        self.emit(depth + 1, "timing_type : combinational;")
        if when:
            self.emit(depth + 1, f'when : "{when}";')
            self.emit(depth + 1, f'sdf_cond : "{when}";')
        for group, quantity in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                                ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
            self._table(depth + 1, group, delay, table, table.values[quantity], h.time)
        self.emit(depth, "}")
        self.emit(depth, "internal_power () {")
        self.emit(depth + 1, f'related_pin : "{state.pin}";')
        if when:
            self.emit(depth + 1, f'when : "{when}";')
        for group, quantity in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
            self._table(depth + 1, group, energy, table, table.values[quantity], h.energy)
        self.emit(depth, "}")

    def _output(self, result, output):
        self.emit(2, f'pin ("{output}") {{')
        self.emit(3, "direction : output;")
        self.emit(3, f'function : "{result.functions[output]}";')
        self.emit(3, 'related_power_pin : "VPWR";')
        self.emit(3, 'related_ground_pin : "VGND";')
        self.emit(3, f"max_capacitance : {number(self.max_capacitance(result, output) / self.header.capacitance)};")
        for arc in result.arcs:
            if arc.output == output:
                for state, table, sense, when in written_tables(result, arc):
                    self._arc(3, state, table, sense, when)
        self.emit(2, "}")

    def max_capacitance(self, result, output):
        """Largest load at which every transition of the output stays within the library's max_transition."""
        tables = [found[1] for arc in result.arcs if arc.output == output for found in written_tables(result, arc)]
        found = []
        for table in tables:
            for group, quantity in (("rise_transition", "slew_rise"), ("fall_transition", "slew_fall")):
                try:
                    load = largest_load(table.slews, table.loads, table.values[quantity], self.limit, self.limit)
                except InterpolationError as error:
                    raise LibertyError(f"{result.cell} {output} {group} {error}") from None
                if load is None:
                    worst = max(bilinear(table.slews, table.loads, table.values[quantity], slew, table.loads[0])
                                for slew in [s for s in table.slews if s < self.limit] + [self.limit])
                    raise LibertyError(f"{result.cell} {output}: {quantity} reaches {worst:.4g} s at the least "
                                       f"load, past the max_transition of {self.limit:.4g} s")
                found.append(load)
        if not found:
            raise LibertyError(f"{result.cell} {output}: no timing table")
        return min(found)

    def in_range(self, results):
        """The results whose every output can state a max_capacitance within the library's max_transition, which
        follows the cells kept, and for each other cell the reason."""
        kept, dropped = list(results), {}
        while kept:
            self.limit = min(t.slews[-1] for r in kept for t in r.tables.values())
            failing = {}
            for result in kept:
                for output in result.outputs:
                    try:
                        self.max_capacitance(result, output)
                    except LibertyError as error:
                        failing[result.cell] = str(error)
                        break
            if not failing:
                break
            dropped.update(failing)
            kept = [r for r in kept if r.cell not in failing]
        return kept, dropped

    def text(self, results):
        if not results:
            raise LibertyError("no cell to write")
        h = self.header
        c = self.corner
        self.lines, self.templates = [], {}
        # a path of the library's own cells stays inside every table when no input's limit lies past any
        # table's last slew index
        self.limit = min(t.slews[-1] for r in results for t in r.tables.values())
        for result in results:
            self.cell(result)
        body = self.lines
        top = self.limit
        plain = kit.simulated_netlist() == kit.cell_netlist().resolve()
        source = "the kit's plain SPICE netlist" if plain else "the project's Magic extraction of the kit's layouts"
        out = [f"/* Generated by ridge-bias ({self.command}). Every table is from this project's own ngspice",
               f"   runs at {c.name}: VDD {c.vdd:g} V, {c.temp:g} C, process {c.process}, VPB {c.vpb:g} V, "
               f"VNB {c.vnb:g} V,",
               f"   on cells from {source}. */",
               f'library ("{library_name(c)}") {{',
               '    technology ("cmos");']
        for key in COPIED:
            value = h.values[key]
            out.append(f'    {key} : "{value}";' if key in QUOTED else f"    {key} : {value};")
        number_unit, unit = h.capacitive_raw
        out.append(f'    capacitive_load_unit ({number_unit}, "{unit}");')
        out.append(f"    default_max_transition : {number(top / h.time)};")
        out += ["    nom_process : 1;", f"    nom_temperature : {number(c.temp)};",
                f"    nom_voltage : {number(c.vdd)};",
                f'    operating_conditions ("{c.name}") {{', "        process : 1;",
                f"        temperature : {number(c.temp)};", f"        voltage : {number(c.vdd)};",
                '        tree_type : "balanced_tree";', "    }",
                f'    default_operating_conditions : "{c.name}";']
        for name, value in (("VPWR", c.vdd), ("VGND", 0.0), ("VPB", c.vpb), ("VNB", c.vnb)):
            out.append(f'    voltage_map ("{name}", {number(value)});')
        for name, (kind, rows, columns) in sorted(self.templates.items()):
            group = "lu_table_template" if kind == "delay" else "power_lut_template"
            out.append(f'    {group} ("{name}") {{')
            out.append("        variable_1 : input_net_transition;" if kind == "delay"
                       else "        variable_1 : input_transition_time;")
            out.append("        variable_2 : total_output_net_capacitance;")
            out.append(f'        index_1 ("{numbers(range(1, rows + 1))}");')
            out.append(f'        index_2 ("{numbers(range(1, columns + 1))}");')
            out.append("    }")
        out += body
        out.append("}")
        return "\n".join(out) + "\n"
