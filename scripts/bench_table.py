import argparse
import os
import re
import shutil
import sys
import time
from pathlib import Path

from ridgebias import cells, cli, corners, deck, kit, raw
from ridgebias.run import Runner

CELL = "nand3_4"
PIN = "A"
OUTPUT = "Y"
CORNERS = ("tt_025C_0v40_zbb", "tt_025C_1v80_zbb")
QUANTITIES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
TRAN = re.compile(r"^tran .*\n(write out\.raw\n)?", re.MULTILINE)


class BenchError(Exception):
    pass


def read_states(runner, corner):
    made, inputs, outputs = cells.states_deck(CELL, corner)
    plots = runner.read([made], "bench states")[made.digest]
    return cells.read_states(CELL, corner, plots, inputs, outputs)


def sole_state(arcs):
    chosen = [a for a in arcs if a.pin == PIN and a.output == OUTPUT]
    if len(chosen) != 1 or len(chosen[0].states) != 1:
        raise BenchError(f"{CELL}: expected one {PIN} to {OUTPUT} arc with one side state, found "
                         f"{[(a.pin, a.output, len(a.states)) for a in chosen]}")
    state = chosen[0].states[0]
    if state.side != {"B": 1, "C": 1}:
        raise BenchError(f"{CELL}: {PIN} to {OUTPUT} is sensitised by {state.side}, not B=1, C=1")
    return state


def spread(axis, count):
    """count points of an axis, its ends among them; all of it where count is None."""
    if count is None:
        return list(axis)
    if not 2 <= count <= len(axis):
        raise BenchError(f"--points {count} must lie between 2 and the axis's {len(axis)}")
    return [axis[round(k * (len(axis) - 1) / (count - 1))] for k in range(count)]


def start_deck(made):
    """The table deck with its transients replaced by one operating point: what an ngspice start costs."""
    text, count = TRAN.subn("", made.text)
    if not count:
        raise BenchError(f"{made.name}: no transient to take out")
    text = text.replace(".endc", "op\nwrite out.raw\n.endc", 1)
    return deck.Deck(f"{made.name} start", text, made.temp, made.vectors, study="bench")


def summary(outcomes):
    return (len(outcomes), sum(o.transients for o in outcomes), sum(o.cpu for o in outcomes),
            sum(o.cached for o in outcomes))


def measured(outcomes, pairs, corner, state, states, header):
    values = {}
    for made, chunk in pairs:
        plots = raw.read(outcomes[made.digest].raw)
        if len(plots) != 2 * len(chunk):
            raise BenchError(f"{made.name}: {len(plots)} transients for {len(chunk)} points")
        for k, (slew, load) in enumerate(chunk):
            values[(slew, load)] = cells.measure_point(plots[2 * k:2 * k + 2], corner, state, slew, load, states,
                                                       header)
    return values


def bench(runner, name, header, count):
    corner = corners.parse(name)
    reference = corners.parse(cli.REFERENCE)

    # axes and windows as the cell study sets them
    ref = read_states(runner, reference)
    states = read_states(runner, corner)
    arcs = cells.arcs_of(ref.inputs, ref.outputs, ref.logic())
    loads = cells.load_axis(CELL)
    states.load_floor = loads[-1] / cells.LOAD_FLOOR_SHARE
    floor, failures = cells.slew_floor(runner, corner, [(CELL, [s for a in arcs for s in a.states], states)], header)
    if failures:
        raise BenchError(f"{CELL}: {failures[CELL]}")
    top = max(cells.slew_estimate(states, s, e, loads[-1]) for a in arcs for s in a.states for e in ("rise", "fall"))
    slews = spread(cells.slew_axis(top, floor["slew"]), count)
    loads = spread(loads, count)
    state = sole_state(arcs)
    points = [(s, l) for s in slews for l in loads]

    def table(chunk, tag):
        return cells.arc_deck(CELL, corner, [state], states.inputs, states.outputs, chunk, states, header, tag)

    whole = [(table(points, "bench whole"), points)]
    single = [(table([p], f"bench point {n}"), [p]) for n, p in enumerate(points)]
    start = start_deck(whole[0][0])
    decks = [d for d, _ in whole + single] + [start]
    if len({d.digest for d in decks}) != len(decks):
        raise BenchError("two bench decks share a digest")

    # a figure from a cached deck measures nothing, so the bench's own entries go first
    for made in decks:
        shutil.rmtree(runner.build / "cache" / made.digest, ignore_errors=True)
    began = time.time()
    outcomes = runner.run(decks, "bench")
    wall = time.time() - began

    ways = {"one deck for the table": summary([outcomes[d.digest] for d, _ in whole]),
            "one deck per point": summary([outcomes[d.digest] for d, _ in single])}
    cached = sum(found[3] for found in ways.values()) + outcomes[start.digest].cached
    if cached:
        raise BenchError(f"{cached} of {len(decks)} bench decks came from the cache in {runner.build / 'cache'}; "
                         f"their CPU time is not measured")
    first = measured(outcomes, whole, corner, state, states, header)
    second = measured(outcomes, single, corner, state, states, header)
    worst = max(abs(second[p][q] - first[p][q]) / abs(first[p][q]) for p in points for q in QUANTITIES)
    return {"corner": name, "slews": slews, "loads": loads, "state": state.label, "entries": len(points),
            "ways": ways, "start": outcomes[start.digest].cpu, "wall": wall, "difference": worst}


def report(found, netlist, jobs):
    lines = []
    for entry in found:
        (whole_decks, whole_tran, whole_cpu, _), (point_decks, point_tran, point_cpu, _) = entry["ways"].values()
        per_whole, per_point = whole_cpu / entry["entries"], point_cpu / entry["entries"]
        slews, loads = entry["slews"], entry["loads"]
        lines += [
            f"{kit.full_name(CELL)} {entry['state']} at {entry['corner']} on {netlist}: {len(slews)}x{len(loads)} "
            f"table, slew {slews[0]:.3e} to {slews[-1]:.3e} s, load {loads[0]:.3e} to {loads[-1]:.3e} F, "
            f"{jobs} jobs",
            f"  one deck for the table: {whole_decks} deck, {whole_tran} transients, {whole_cpu:.2f} CPU-s, "
            f"{per_whole:.3f} CPU-s per entry",
            f"  one deck per point: {point_decks} decks, {point_tran} transients, {point_cpu:.2f} CPU-s, "
            f"{per_point:.3f} CPU-s per entry",
            f"  one deck per point over one deck for the table: {per_point / per_whole:.2f} times the CPU per entry",
            f"  ngspice start (the table deck with one operating point for its transients): {entry['start']:.2f} "
            f"CPU-s",
            f"  largest delay or slew difference between the two ways: {100 * entry['difference']:.4f}%",
            f"  {entry['wall']:.0f} s wall, no deck from the cache"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU cost of one arc table: one deck against one deck a point")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--build", default=str(Path(__file__).resolve().parent.parent / "build" / "bench"))
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="one of the two corners (both by default)")
    parser.add_argument("--points", type=int, help="points on each axis of a smaller table, the ends among them")
    parser.add_argument("--plain", action="store_true", help="the kit's plain netlist, not the extracted cells")
    args = parser.parse_args(argv)

    if args.plain:
        kit.simulate(kit.cell_netlist())
        netlist = "the kit's plain netlist"
    else:
        cli.extracted(args.build)
        netlist = "the extracted cells"
    header = kit.header()
    runner = Runner(args.build, args.jobs)
    try:
        found = [bench(runner, name, header, args.points) for name in args.corner or CORNERS]
    except (BenchError, cells.LEFT_OUT) as error:
        raise SystemExit(f"bench: {error}") from None
    finally:
        runner.close()
    lines = report(found, netlist, args.jobs)
    out = Path(args.build) / "bench_table.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
