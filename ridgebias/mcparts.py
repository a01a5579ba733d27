from dataclasses import dataclass

import numpy as np

from . import coverage, kit, logic, measure

DIST = "dist"
ADDER = "pa"
DRIVER_CELL = "inv_8"
DRIVER_STAGES = 2


class PartError(Exception):
    pass


@dataclass(frozen=True)
class DistArc:
    """One row of the distribution model: an arc in one side state, at its table's centre load."""
    cell: str
    pin: str
    output: str
    when: str              # the Liberty `when` of the state, "" where the arc carries none
    side: tuple            # (pin, bit) of every other input
    negative: bool
    slew: float            # s, the table's centre slew
    load: float            # F, the table's centre load
    delay: tuple           # (rise, fall) of the output at the centre, s
    transition: tuple

    @property
    def label(self):
        return f"{self.cell} {self.pin}->{self.output}" + (f" when {self.when}" if self.when else "")

    def out_edge(self, in_edge):
        return flip(in_edge) if self.negative else in_edge

    def name(self, out_edge):
        return f"dist {self.label} {out_edge}"


def flip(edge):
    return {"rise": "fall", "fall": "rise"}[edge]


def after_drivers(edge):
    """The edge that a source's edge gives after the driver stages."""
    return flip(edge) if DRIVER_STAGES % 2 else edge


def _tables(timing, templates, where, header):
    parts = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        groups = timing.children(kind)
        if len(groups) != 1:
            raise PartError(f"{where} has {len(groups)} {kind} tables")
        parts[kind] = coverage._table(groups[0], templates, where)
    slews, loads, _, _ = parts["cell_rise"]
    if loads is None:
        raise PartError(f"{where}: the delay table has no load index")
    i, j = len(slews) // 2, len(loads) // 2
    pick = {k: v[3][i][j] * header.time for k, v in parts.items()}
    return (slews[i] * header.time, loads[j] * header.capacitance, (pick["cell_rise"], pick["cell_fall"]),
            (pick["rise_transition"], pick["fall_transition"]))


def dist_arcs(library, header, cells):
    """Every arc of the cells named, a row for each `when` state of an arc that the library splits by state and
    one for an arc without, in its first sensitizing state, at the centre of its own tables."""
    templates = {g.args[0]: g for g in library.children("lu_table_template")}
    from .montecarlo import cell_functions
    functions = cell_functions(library)
    groups = {c.args[0]: c for c in library.children("cell")}
    found = []
    for cell in cells:
        full = kit.full_name(cell)
        if full not in groups:
            raise PartError(f"{full} is not in the library")
        group = groups[full]
        inputs = [p.args[0] for p in group.children("pin") if p.attributes.get("direction") == "input"]
        for pin in group.children("pin"):
            if pin.attributes.get("direction") != "output":
                continue
            output = pin.args[0]
            table = {tuple(v[p] for p in inputs): int(logic.evaluate(functions[full][output], v))
                     for v in logic.vectors(inputs)}
            timings = {}
            for timing in pin.children("timing"):
                timings.setdefault(timing.attributes.get("related_pin"), []).append(timing)
            for related in inputs:
                states = logic.sensitizing(inputs, table, related)
                if not states:
                    continue
                where = f"{full} {related}->{output}"
                conditional = [t for t in timings.get(related, []) if "when" in t.attributes]
                plain = [t for t in timings.get(related, []) if "when" not in t.attributes]
                if conditional:
                    for side, sense in states:
                        when = logic.when_text(side)
                        match = [t for t in conditional if t.attributes["when"] == when]
                        if len(match) != 1:
                            raise PartError(f"{where}: {len(match)} timing groups when {when}")
                        found.append(DistArc(cell, related, output, when, tuple(sorted(side.items())),
                                             sense == "negative_unate",
                                             *_tables(match[0], templates, f"{where} when {when}", header)))
                    continue
                if len(plain) != 1:
                    raise PartError(f"{where}: {len(plain)} timing groups")
                side, sense = states[0]
                if plain[0].attributes.get("timing_sense") != sense:
                    raise PartError(f"{where}: the library's sense {plain[0].attributes.get('timing_sense')} is not "
                                    f"the function's {sense}")
                found.append(DistArc(cell, related, output, "", tuple(sorted(side.items())),
                                     sense == "negative_unate", *_tables(plain[0], templates, where, header)))
    if not found:
        raise PartError("no arc to time for the distribution model")
    return found


def pins_line(cell, values):
    return " ".join(values.get(p, values.get(p.lower(), p.lower())) for p in kit.subckt_pins(cell))


def driver_lines(name, node_in, node_out, wells, load):
    """DRIVER_STAGES of the inverter path's own cell, each loaded as a path stage, between a source and an input,
    so that the input's edge moves with the die as it does inside a path."""
    lines, node = [], node_in
    for stage in range(1, DRIVER_STAGES + 1):
        out = node_out if stage == DRIVER_STAGES else f"{name}_drive{stage}"
        values = {"VGND": "0", "VNB": wells[1], "VPB": wells[0], "VPWR": "vdd", "A": node, "Y": out}
        lines += [f"x{name}_drive{stage} " + pins_line(DRIVER_CELL, values) + f" {kit.full_name(DRIVER_CELL)}",
                  f"c{name}_drive{stage} {out} 0 {load:.6e}"]
        node = out
    return lines


def dist_lines(arcs, wells, driver_load):
    lines = []
    for number, arc in enumerate(arcs):
        node = f"d{number}"
        cell = {"VGND": "0", "VNB": wells[1], "VPB": wells[0], "VPWR": "vdd", arc.pin: f"{node}_in",
                arc.output: f"{node}_out"}
        cell.update({pin: ("vdd" if bit else "0") for pin, bit in arc.side})
        lines += [f"v{node} {node}_src 0 pulse(0 0 0 1 1 1 1)",
                  *driver_lines(node, f"{node}_src", f"{node}_in", wells, driver_load),
                  f"x{node} " + pins_line(arc.cell, cell) + f" {kit.full_name(arc.cell)}",
                  f"c{node} {node}_out 0 {arc.load:.6e}"]
    return lines


def dist_saves(arcs):
    return [f"d{n}_{k}" for n in range(len(arcs)) for k in ("in", "out")]


def adder_lines(stages, wells, driven=False, driver_load=0.0):
    """The adder's path, its side inputs held, each stage loaded by the next and by the rest of its net."""
    source = f"{ADDER}src" if driven else f"{ADDER}in"
    lines = [f"v{ADDER}in {source} 0 pulse(0 0 0 1 1 1 1)"]
    if driven:
        lines += driver_lines(ADDER, source, f"{ADDER}in", wells, driver_load)
    node = f"{ADDER}in"
    for number, stage in enumerate(stages, 1):
        out = f"{ADDER}{number}"
        values = {"VGND": "0", "VNB": wells[1], "VPB": wells[0], "VPWR": "vdd", stage.pin: node, stage.output: out}
        values.update({pin: ("vdd" if bit else "0") for pin, bit in stage.side})
        lines.append(f"x{ADDER}{number} " + pins_line(stage.cell, values) + f" {kit.full_name(stage.cell)}")
        rest = stage.load - stage.next_pin_capacitance
        if rest < 0:
            raise PartError(f"stage {number} ({stage.instance}): its net's load is below the next pin's")
        if rest > 0:
            lines.append(f"c{ADDER}{number} {out} 0 {rest:.6e}")
        node = out
    return lines


def adder_saves(stages):
    return [f"{ADDER}in"] + [f"{ADDER}{n}" for n in range(1, len(stages) + 1)]


def adder_name(edge):
    return f"path adder {edge}"


def stage_edges(stages, start):
    """(input edge, output edge) of every stage when the path's start takes the edge given."""
    edges = [(s.in_edge, s.out_edge) for s in stages]
    return edges if start == "rise" else [(flip(a), flip(b)) for a, b in edges]


def read_dist(sample, plot, step, window, arc, number, header, level_text):
    """Delay and output slew of one arc from its own input to its output, and the slew of that input."""
    t = np.asarray(plot["time"].real, float)
    vin = np.asarray(plot[f"d{number}_in"].real, float)
    vout = np.asarray(plot[f"d{number}_out"].real, float)
    lead, _, end = window
    in_edge = after_drivers(step.edge)
    out_edge = arc.out_edge(in_edge)
    name = arc.name(out_edge)
    key = (name, step.vdd, step.temp, in_edge)
    try:
        delay = measure.delay(t, vin, vout, in_edge, out_edge, step.vdd, header.input_threshold[in_edge],
                              header.output_threshold[out_edge], 0.5 * lead, end)
        lower, upper = header.slew_thresholds[out_edge]
        slew = measure.slew(t, vout, out_edge, step.vdd, lower, upper, header.slew_derate, 0.5 * lead, end)
        lower, upper = header.slew_thresholds[in_edge]
        driven = measure.slew(t, vin, in_edge, step.vdd, lower, upper, header.slew_derate, 0.5 * lead, end)
    except measure.MeasureError as error:
        sample.failures.append((name, (step.vdd, step.temp), f"{error}; " + level_text(vout, step.vdd)))
        return
    sample.delays[key] = delay
    sample.slews[key] = slew
    sample.inputs[key] = driven


def read_adder(sample, plot, step, window, stages, header, level_text, driven=False):
    t = np.asarray(plot["time"].real, float)
    node = np.asarray(plot[f"{ADDER}in"].real, float)
    lead, _, end = window
    start = after_drivers(step.edge) if driven else step.edge
    name = adder_name(start)
    parts = []
    try:
        for number, (in_edge, out_edge) in enumerate(stage_edges(stages, start), 1):
            out = np.asarray(plot[f"{ADDER}{number}"].real, float)
            parts.append(measure.delay(t, node, out, in_edge, out_edge, step.vdd, header.input_threshold[in_edge],
                                       header.output_threshold[out_edge], 0.5 * lead, end))
            node = out
    except measure.MeasureError as error:
        sample.failures.append((name, (step.vdd, step.temp), f"stage {len(parts) + 1}: {error}; "
                                + level_text(out, step.vdd)))
        return
    sample.stages[(ADDER, step.vdd, step.temp, start)] = parts
    sample.delays[(name, step.vdd, step.temp, start)] = float(sum(parts))


def adder_path(library_path, verilog, top, workdir, input_slew, output_load):
    """The adder mapped onto the library and the worst path that OpenSTA finds through it, with the cells that the
    distribution model must time for its playback (the inverter path's and the path's)."""
    from . import paths, synth
    try:
        synth.map_design(library_path, verilog, top, workdir, keep=False)
        _, _, stages = paths.worst_path(library_path, workdir / f"{top}_mapped.v", top, input_slew, output_load,
                                        workdir)
    except (synth.SynthError, paths.PathError) as error:
        raise PartError(f"the adder's path: {error}") from None
    cells = [DRIVER_CELL]
    for stage in stages:
        if stage.cell not in cells:
            cells.append(stage.cell)
    return tuple(stages), tuple(cells)
