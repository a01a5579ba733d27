import argparse
import os
import shutil
import sys
import time
from pathlib import Path

from ridgebias import cells, corners, kit, raw
from ridgebias.cli import REFERENCE
from ridgebias.run import Runner

CELL = "nand3_4"
PIN = "A"
OUTPUT = "Y"
CORNER = "tt_025C_0v40_zbb"
QUANTITIES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")


def read_states(runner, corner):
    deck, inputs, outputs = cells.states_deck(CELL, corner)
    plots = runner.read([deck], "states")[deck.digest]
    return cells.read_states(CELL, corner, plots, inputs, outputs)


def sole_state(arcs):
    chosen = [a for a in arcs if a.pin == PIN and a.output == OUTPUT]
    if len(chosen) != 1 or len(chosen[0].states) != 1:
        raise SystemExit(f"{CELL}: expected one {PIN} to {OUTPUT} arc with one side state, found "
                         f"{[(a.pin, a.output, len(a.states)) for a in chosen]}")
    state = chosen[0].states[0]
    if state.side != {"B": 1, "C": 1}:
        raise SystemExit(f"{CELL}: {PIN} to {OUTPUT} is sensitised by {state.side}, not B=1, C=1")
    return state


def summary(outcomes):
    return (len(outcomes), sum(o.transients for o in outcomes), sum(o.cpu for o in outcomes),
            sum(o.cached for o in outcomes))


def measured(outcomes, pairs, points, corner, state, states, header):
    values = []
    for deck, chunk in pairs:
        plots = raw.read(outcomes[deck.digest].raw)
        if len(plots) != 2 * len(chunk):
            raise SystemExit(f"{deck.name}: {len(plots)} transients for {len(chunk)} points")
        values += [cells.measure_point(plots[2 * k:2 * k + 2], corner, state, s, l, states, header)
                   for k, (s, l) in enumerate(chunk)]
    return dict(zip(points, values))


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU cost of one arc table: one deck against one deck a point")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--build", default=str(Path(__file__).resolve().parent.parent / "build" / "bench"))
    args = parser.parse_args(argv)

    header = kit.header()
    corner = corners.parse(CORNER)
    reference = corners.parse(REFERENCE)
    runner = Runner(args.build, args.jobs)

    # axes as the cell study sets them
    ref = read_states(runner, reference)
    states = read_states(runner, corner)
    arcs = cells.arcs_of(ref.inputs, ref.outputs, ref.logic())
    loads = cells.load_axis(CELL)
    states.load_floor = loads[-1] / cells.LOAD_FLOOR_SHARE
    floor, failures = cells.slew_floor(runner, corner, [(CELL, [s for a in arcs for s in a.states], states)], header)
    if failures:
        raise SystemExit(f"{CELL}: {failures[CELL]}")
    top = max(cells.slew_estimate(states, s, e, loads[-1]) for a in arcs for s in a.states for e in ("rise", "fall"))
    slews = cells.slew_axis(top, floor["slew"])
    state = sole_state(arcs)
    points = [(s, l) for s in slews for l in loads]

    # both ways
    def deck(chunk, tag):
        return cells.arc_deck(CELL, corner, [state], states.inputs, states.outputs, chunk, states, header, tag)

    whole = [(deck(points, "bench whole"), points)]
    single = [(deck([p], "bench point"), [p]) for p in points]
    decks = [d for d, _ in whole + single]
    if len({d.digest for d in decks}) != len(decks):
        raise SystemExit("two bench decks share a digest")

    # a timing figure from a cached deck means nothing, so the bench's own entries go first
    for d in decks:
        shutil.rmtree(runner.build / "cache" / d.digest, ignore_errors=True)

    start = time.time()
    outcomes = runner.run(decks, "bench")
    wall = time.time() - start

    # figures
    whole_decks, whole_tran, whole_cpu, whole_cached = summary([outcomes[d.digest] for d, _ in whole])
    point_decks, point_tran, point_cpu, point_cached = summary([outcomes[d.digest] for d, _ in single])
    if whole_cached or point_cached:
        raise SystemExit(f"{whole_cached + point_cached} of {len(decks)} bench decks came from the cache in "
                         f"{runner.build / 'cache'}; their CPU time is not measured")
    entries = len(points)
    per_whole = whole_cpu / entries
    per_point = point_cpu / entries

    first = measured(outcomes, whole, points, corner, state, states, header)
    second = measured(outcomes, single, points, corner, state, states, header)
    spread = max(abs(second[p][q] - first[p][q]) / abs(first[p][q]) for p in points for q in QUANTITIES)

    lines = [
        f"{kit.full_name(CELL)} {state.label} at {CORNER}: {len(slews)}x{len(loads)} table, "
        f"slew {slews[0]:.3e} to {slews[-1]:.3e} s, load {loads[0]:.3e} to {loads[-1]:.3e} F, {args.jobs} jobs",
        f"one deck for the table: {whole_decks} deck, {whole_tran} transients, {whole_cpu:.1f} CPU-s, "
        f"{per_whole:.3f} CPU-s per entry",
        f"one deck per point: {point_decks} decks, {point_tran} transients, {point_cpu:.1f} CPU-s, "
        f"{per_point:.3f} CPU-s per entry",
        f"per point over whole table: {per_point / per_whole:.2f}x CPU per entry",
        f"total: {whole_decks + point_decks} decks, {whole_tran + point_tran} transients, "
        f"{whole_cpu + point_cpu:.1f} CPU-s, {wall:.0f} s wall",
        f"from cache: 0 of {whole_decks + point_decks} decks",
        f"largest delay or slew difference between the two ways: {100 * spread:.3f}%",
    ]
    out = Path(args.build) / "bench_table.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
