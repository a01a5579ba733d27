import argparse
import json
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, corners, coverage, devices, distribution, extract, generator, grid, kit, kits, liberty
from . import kit_compare, macro, mcparts, mismatch_levels, montecarlo, netlist, playback, proof, report
from . import sg13g2_cells, sinks
from . import synth
from . import run as runs
from .run import Runner

# a21oi_2 and mux2i_1 bring unate arcs with several side states and a non-unate select, where the kit's tables
# judge them
CI_CELLS = ("inv_8", "nand3_4", "buf_2", "nand2_1", "xor2_1", "a21oi_2", "mux2i_1")
# at 0.40 V the sample runs every path of the study once: a single-state arc, a side state, a non-unate arc with
# its conditional tables, and the ceiling; the whole set runs under `make run`. buf_2 stays because ABC's mapper
# aborts on a library without a buffer.
CI_LOW_CELLS = ("inv_8", "buf_2", "nand2_1", "xor2_1")
RUN_CELLS = generator.LIBRARY_CELLS
CI_CORNERS = ("tt_025C_1v80_zbb", "tt_025C_0v40_zbb")
CI_FBB = "tt_025C_0v40_fbb"
CI_GENERATOR_TEMPS = (-15.0, 25.0, 75.0)
# CI's settling transients: power-up to 0.30 V at each temperature, and one step each way at -15 C, where the
# PBB settles slowest; the rest runs under `make run`
CI_SETTLING = tuple(generator.settle_runs(power_ups=(0.30,), steps=())) + tuple(
    generator.settle_runs(temps=(-15.0,), power_ups=()))
# the SG13G2 generator in CI: the reference and trip decks, the sweeps at CI's three temperatures loaded and
# unloaded, the loaded shunt check and the loaded power-up to 0.30 V at -15 C, where V_BSP settles slowest
CI_KIT_SETTLING = (generator.Transient(-15.0, 0.30),)
REFERENCE = "tt_025C_1v80_zbb"
# the adder that loads the generator is mapped onto the five cells at the kit's own corner
LOAD_LIBRARY = REFERENCE
SIGNOFF = "signoff/ridge_low.toml"
# the row of the cells' levels under mismatch in CI: the fbb corner of the CI libraries, with the wells of the loaded
# and of the unloaded macro; ridge-bias ci writes signoff/fbb_levels.toml with them
CI_LEVEL_POINTS = ((0.40, 25.0),)
LEVELS = {True: "fbb_levels", False: "fbb_levels_grid"}
# the committed bias of an fbb corner in signoff may differ from the generator's loaded output by this much
BIAS_TOLERANCE_V = 0.0005
PLAIN_LIB = "lib_plain"
MAP_DESIGNS = (("rtl/cmp4.v", "cmp4"), generator.ADDER)
ROOT = Path(__file__).resolve().parent.parent
# ngspice's share of the CI budget: 35 minutes on two cores, which leaves room for pytest, signoff and the Monte
# Carlo within CI's hour
CI_BUDGET_CPU_S = 4200.0
# The budget is judged on counts, because the same decks and transients took from 4513 to 5676 CPU-s in three
# clean runs on this machine. A deck's start is the mean of the DC states decks and a transient (one copy of a cell
# through one edge) the rest of its corner's CPU over its transients, from the clean run of `bash .ci/run` on commit
# f6e8464, whose windows end three settling times after the input ramp; a generator or device deck is
# its study's CPU over its decks, from the run of the working tree that followed commit e6f136b. A settling
# transient is charged 7.20 CPU-s beyond its deck's start, so that a settling deck counts the 11.08 CPU-s that
# CI's five took on average, and the macro's operating point the 2.72 CPU-s that it took, both in
# `ridge-bias --jobs 1 generator` on the working tree that followed commit 01c571b.
DECK_START_S = 0.87
TRANSIENT_S = {"tt_025C_1v80_zbb": 0.035, "tt_025C_0v40_zbb": 0.0216, "tt_025C_0v40_fbb": 0.0211}
STUDY_COSTS = {"generator": (3.88, 7.20), "devices": (2.57, 0.0), "macro": (2.72, 0.0)}
# Monte Carlo samples and those of them that carry the paths and the reference arcs, by study, and the decks of
# sweeps alone on the kit's own mc section. The die study's timed samples give its sampled delay sigma a standard
# error near 10% at 50 and 5% at 200. The delay distribution model takes its quantiles from die_mm, where 72
# samples is the least count that bounds the 95% confidence interval of its 5% and 95% quantiles on both sides,
# and the sigma of the cells' own mismatch from the mismatch study's timed samples
MC_CI = {"die": (200, 50), "die_mm": (80, 80), "mismatch": (50, 50)}
MC_RUN = {"die": (500, 200), "die_mm": (200, 200), "mismatch": (200, 200)}
MC_KIT_SAMPLES = {"ci": 50, "run": 200}
# a Monte Carlo deck is charged the mean of the die study's decks of bias and thresholds alone and each transient
# the rest of its study's CPU over its transients, a mismatch deck 2.72 s as before the mismatch samples were timed
# and each of its transients the rest, an mc sweep deck its study's CPU over its decks and the playback deck its
# CPU, from the clean run of `bash .ci/run` on commit aa7438f
STUDY_COSTS.update({"montecarlo die": (0.61, 1.23), "montecarlo die_mm": (0.61, 1.49),
                    "montecarlo mismatch": (2.72, 1.01), "montecarlo mc sweeps": (0.68, 0.0), "playback": (6.9, 0.0)})
# the proof's deck, the whole mapped adder through both edges of its path, is charged the mean of its two decks at
# tt_025C_0v40_fbb and tt_025C_0v40_zbb in `ridge-bias --jobs 2 proof` on the working tree that followed commit
# 5f194ae
STUDY_COSTS["proof"] = (56.0, 0.0)
# each deck kind of CI's SG13G2 generator is charged the mean of the decks of that kind that CI runs, a power-up
# whole, in `ridge-bias --jobs 2 generator --kit sg13g2` on the working tree that followed commit 215192f
STUDY_COSTS.update({"generator sg13g2 reference search": (7.33, 0.0), "generator sg13g2 trip search": (13.81, 0.0),
                    "generator sg13g2 dc sweep unloaded": (0.24, 0.0), "generator sg13g2 dc sweep loaded": (13.84, 0.0),
                    "generator sg13g2 shunt check": (14.11, 0.0), "generator sg13g2 power-up transient": (23.90, 0.0)})


def extracted(build):
    """Extracts every library cell with Magic and has the cell decks include that netlist."""
    try:
        path = extract.run(generator.LIBRARY_CELLS, Path(build) / "extract")
    except (extract.ExtractError, kit.KitError) as error:
        raise SystemExit(f"extraction: {error}") from None
    kit.simulate(path)
    print(f"cells extracted by magic: {path}", flush=True)
    return path


def cost_estimate(ledger):
    """CPU-s of the decks and transients run, at the recorded cost of each corner; a corner without one fails."""
    total = 0.0
    for study, row in ledger.rows.items():
        corner = study.split()[-1]
        if study.startswith("cells ") and corner in TRANSIENT_S:
            deck_s, transient_s = DECK_START_S, TRANSIENT_S[corner]
        elif study in STUDY_COSTS:
            deck_s, transient_s = STUDY_COSTS[study]
        else:
            raise SystemExit(f"no recorded cost for {study!r}; cost a corner before it enters CI")
        total += deck_s * (row["decks"] + row["failed"]) + transient_s * row["transients"]
    return total


def check_budget(ledger, budget=CI_BUDGET_CPU_S):
    estimate = cost_estimate(ledger)
    spent = sum(row["cpu"] for row in ledger.rows.values())
    print(f"CI sample cost: {estimate:.0f} CPU-s by its counts ({spent:.0f} CPU-s measured in this run), "
          f"budget {budget:.0f}", flush=True)
    if estimate > budget:
        raise SystemExit(f"the CI sample's counts come to {estimate:.0f} CPU-s of ngspice, past its budget of "
                         f"{budget:.0f}")
    return estimate


def kit_shortfall(reach):
    """Where a library at the kit's own corner states a max_transition or max_capacitance below the kit's."""
    short = []
    for cell, limits in reach.items():
        own = kit.limits(cell)
        for kind, stated in (("max_transition", own.max_transition), ("max_capacitance", own.max_capacitance)):
            for pin, value in stated.items():
                found = limits[kind].get(pin)
                if found is None or found < value * (1 - coverage.ROUNDING):
                    short.append(f"{cell}/{pin} {kind} {found if found is None else f'{found:.4g}'} against "
                                 f"the kit's {value:.4g}")
    return short


def characterise(runner, corner_names, cell_names, build, out, command, biases=None):
    chosen = [corners.parse(name, *(biases or {}).get(name, (None, None))) for name in corner_names]
    for corner in chosen:
        corners.check_temperature(corner)

    netlist = kit.cell_netlist()
    for cell in cell_names:
        try:
            kit.subckt_pins(cell, netlist)
        except kit.KitError as error:
            raise kit.KitError(f"unknown cell {cell}: {error}") from None

    header = kit.header()
    reference = corners.parse(REFERENCE)
    summary = {}
    for name, corner in zip(corner_names, chosen):
        start = time.time()
        study = cells.Study(runner, corner, reference, cell_names, header)
        results = study.run()
        kept = [results[c] for c in cell_names if c in results]
        writer = liberty.Writer(corner, header, command)
        kept, dropped = writer.in_range(kept)
        for cell, reason in dropped.items():
            study._leave_out(cell, f"range: {reason}")
        path = Path(out) / f"{liberty.library_name(corner)}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        reach = None
        if kept:
            text = writer.text(kept)

            # the library is replaced whole and never unlinked first, so that a run that fails or keeps no cell
            # leaves the last complete one; the partial file carries the process id, as another run may write
            # the same library
            partial = path.with_name(f".{path.name}.{os.getpid()}")
            try:
                partial.write_text(text)
                os.replace(partial, path)
            finally:
                partial.unlink(missing_ok=True)
            try:
                reach = coverage.check_file(path)
            except coverage.CoverageError as error:
                raise SystemExit(f"{path}: {error}") from None
            if name == REFERENCE:
                short = kit_shortfall(reach["range"])
                if short:
                    raise SystemExit(f"{path}: the tables stop short of the kit's own range: " + "; ".join(short))
        summary[name] = {
            "library": str(path) if kept else None,
            "vdd": corner.vdd, "temp": corner.temp, "vpb": corner.vpb, "vnb": corner.vnb,
            "cells": {r.cell: {"points": [len(r.slews), len(r.loads)],
                               "worst_centre": r.worst}
                      for r in kept},
            "excluded": [{"cell": e.cell, "reason": e.reason} for e in study.excluded],
            "slew_floor": study.floor,
            "slew_top": study.top,
            "slew_ceiling": study.ceiling,
            "delay_zeros": study.zeros,
            "coverage": reach,
            "seconds": round(time.time() - start, 1),
        }
        if kept:
            print(f"{name}: {len(kept)} cells written to {path}, {len(study.excluded)} left out", flush=True)
        else:
            outcome = f"{path} is left as it was" if path.is_file() else "no library is written"
            print(f"{name}: no cell kept, so {outcome}; {len(study.excluded)} left out", flush=True)
        for entry in study.excluded:
            print(f"  left out: {entry.cell}: {entry.reason}", flush=True)
    return summary


def characterise_many(runner, corner_names, cell_names, build, out, command, biases=None):
    """Every corner in a thread of its own, on the runner's one pool; the summaries in the order given."""
    if len(corner_names) < 2:
        return characterise(runner, corner_names, cell_names, build, out, command, biases)
    threads = ThreadPoolExecutor(max_workers=len(corner_names))
    try:
        jobs = [threads.submit(characterise, runner, [name], cell_names, build, out, command, biases)
                for name in corner_names]
        summary = {}
        for job in jobs:
            summary.update(job.result())
    except BaseException:
        runs.stop_all()
        threads.shutdown(wait=False, cancel_futures=True)
        raise
    threads.shutdown()
    return summary


def run_generator(runner, build, command, ci):
    library = Path(build) / "lib" / f"ridge_hd__{LOAD_LIBRARY}.lib"
    if not library.is_file():
        characterise(runner, [LOAD_LIBRARY], CI_CELLS, build, str(library.parent), command)
    generator.check_temps(generator.TEMPS)
    if ci:
        study = generator.Study(runner, library, temps=CI_GENERATOR_TEMPS, level_points=[(0.40, 25.0)],
                                well_points=[(0.40, 25.0)], settle=CI_SETTLING, build=build, mismatch=False)
    else:
        study = generator.Study(runner, library, well_points=[(0.40, t) for t in generator.LIBRARY_TEMPS],
                                build=build)
    result = study.run()
    netlist = Path(build) / "generator" / f"{generator.MACRO}.sp"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(generator.macro_netlist(result.sizes))
    load = netlist.parent / f"{generator.LOAD}.sp"
    load.write_text(generator.load_netlist(result.load))

    # the macro's Liberty: the CI point alone in CI, every point of the grid and its signoff configuration else
    try:
        section, libraries = macro.write_all(result, build, command, kit.header(),
                                             names=[macro.CHECK_POINT] if ci else None, root=None if ci else ROOT,
                                             runner=runner, netlists=(netlist, load))
    except macro.MacroError as error:
        raise SystemExit(f"macro library: {error}") from None
    path = generator.write(result, build, command, sections=[section])
    print(f"generator report: {path}", flush=True)
    if ci:
        points = [point for point in generator.row_points(result.curves, CI_GENERATOR_TEMPS)
                  if (point.vdd, point.temp) in CI_LEVEL_POINTS]
        about = ("at the CI points of its generator study that a bias is applied at, with the wells of the loaded "
                 "and of the unloaded macro")
    else:
        points = list(result.rows)
        about = "at the biased points of its generator study, with the wells of the loaded and of the unloaded macro"
        for line in mismatch_levels.misses(result.rows):
            print(f"  {line}; signoff/{LEVELS[ci]}.toml holds it", flush=True)
    try:
        text = mismatch_levels.configuration(points, generator.LIBRARY_CELLS, command, about)
    except mismatch_levels.LevelsError as error:
        raise SystemExit(str(error)) from None
    (ROOT / "signoff" / f"{LEVELS[ci]}.toml").write_text(text)
    print(f"macro libraries: {len(libraries)} in {Path(build) / 'lib'}", flush=True)
    for found in result.settling:
        if not found.settled:
            late = [name for name, time in found.times.items() if time is None]
            print(f"  not settled within {found.window:g} s: {', '.join(late)} after the {found.run.kind} to "
                  f"{found.run.vdd:g} V at {found.run.temp:g} C", flush=True)
    for found in result.points:
        state = f"VPB {found.vpb:.3f} V, VNB {found.vnb:.3f} V" if found.biased else "bias withdrawn"
        print(f"  {found.corner}: {state}" + "".join(f"; left out {c}: {r}" for c, r in found.left_out.items()),
              flush=True)
    return result


def kit_study(runner, build, chosen, ci):
    """The generator study of a kit other than sky130, loaded by the adder mapped onto the kit's own cells; ci
    gives CI's lean form."""
    if chosen is not kits.SG13G2:
        raise SystemExit(f"the generator study has no load of {chosen.name} cells")
    sizes = generator.SIZE_SETS[chosen.name]
    try:
        load = sg13g2_cells.adder_load(generator.kit_folder(build, chosen) / "synth")
    except (synth.SynthError, netlist.NetlistError, sg13g2_cells.CellsError) as error:
        raise SystemExit(f"{chosen.name} generator load: {error}") from None
    if ci:
        return generator.KitStudy(runner, sizes, load, temps=CI_GENERATOR_TEMPS, settle=CI_KIT_SETTLING,
                                  build=build, lean=True)
    names = sg13g2_cells.level_cells(load)

    def scan(vdd, temp, vpb, vnb):
        return sg13g2_cells.scan(runner, vdd, temp, vpb, vnb, names, load.cells)

    return generator.KitStudy(runner, sizes, load, scan=scan, build=build)


def run_kit_generator(runner, build, command, chosen, ci):
    study = kit_study(runner, build, chosen, ci)
    try:
        result = study.run()
    except (generator.GeneratorError, sinks.SinkError, sg13g2_cells.CellsError, runs.RunError) as error:
        raise SystemExit(f"{chosen.name} generator: {error}") from None
    print(f"{chosen.name} generator report: {generator.write_kit(result, build, command)}", flush=True)

    # signoff holds the shunt check to its limit, so a move past it is printed and the run goes on
    for line in generator.failed_checks(result):
        print(f"  {line}; signoff/fbb_gen_{chosen.name}.toml holds it", flush=True)
    for found in result.points:
        scan = (result.scans or {}).get(found.corner)
        if scan is None:
            print(f"  {found.corner}: bias withdrawn, not scanned", flush=True)
            continue
        zero, one = scan.worst()
        print(f"  {found.corner}: VPB {found.vpb:.3f} V, VNB {found.vnb:.3f} V, highest 0 {zero * 1e3:.1f} mV, "
              f"lowest 1 {one * 1e3:.1f} mV" + "".join(f"; left out {c}: {r}" for c, r in found.left_out.items()),
              flush=True)
    if result.output_stage:
        print(f"  buffer 2: {result.output_stage['pbb_mul_out']} and {result.output_stage['nbb_mul_out']} copies "
              f"({result.output_stage['method']})", flush=True)
    return result


def run_devices(runner, build, command):
    library = Path(build) / "lib" / f"ridge_hd__{LOAD_LIBRARY}.lib"
    if not library.is_file():
        characterise(runner, [LOAD_LIBRARY], CI_CELLS, build, str(library.parent), command)
    result = devices.Study(runner, library, build=build).run()
    path = devices.write(result, build, command)
    print(f"device report: {path}", flush=True)
    for name, value in result.figures().items():
        print(f"  {name} = {value:.4g}", flush=True)
    for line in result.missing:
        print(f"  {line}", flush=True)
    return result


def montecarlo_studies(runner, build, fits, ci, log=print, measured=False, work=None):
    """The die, die with mismatch and mismatch studies, as CI or as the main job runs them; with measured, their
    comparisons again from what the last run kept, without a simulator."""
    load_library = Path(build) / "lib" / f"ridge_hd__{LOAD_LIBRARY}.lib"
    reference = Path(build) / "lib" / f"ridge_hd__{montecarlo.REFERENCE_LIBRARY}.lib"
    for path in (load_library, reference):
        if not path.is_file():
            raise SystemExit(f"the Monte Carlo needs {path}; run `ridge-bias ci` first")
    wells = signoff_bias(ROOT / SIGNOFF, montecarlo.REFERENCE_LIBRARY)
    counts = MC_CI if ci else MC_RUN
    folder = Path(work) if work else Path(build) / "montecarlo"
    adder, dist_cells = ((), ()) if measured else adder_path(reference, folder / "adder")
    results = []
    for study, (samples, timed) in counts.items():
        if ci or study == montecarlo.MISMATCH:
            grid = {"delay_points": (montecarlo.REFERENCE_POINT,) if timed else ()}
        else:
            grid = {"temps": montecarlo.TEMPS,
                    "delay_points": tuple((v, t) for t in montecarlo.TEMPS for v in montecarlo.SUPPLIES)}
        kept = montecarlo.load_measured(folder / f"{study}.pickle") if measured else None
        kit_samples = MC_KIT_SAMPLES["ci" if ci else "run"] if study == montecarlo.DIE else 0
        found = montecarlo.Study(runner, load_library, reference, kept.fits if kept else fits, study, samples, timed,
                                 wells=wells if study == montecarlo.MISMATCH else None, build=build, log=log,
                                 kit_samples=kit_samples, work=folder,
                                 dist_libraries={} if measured else point_libraries(build, dist_points(study, grid)),
                                 dist_cells=dist_cells, adder=adder if study == montecarlo.DIE_MM else (), **grid)
        results.append(found.compare(kept) if kept else found.run())
    return results


def dist_points(study, grid):
    """The points at which a study times the distribution model's arcs: every point of the block with the die and
    the kit's mismatch, and the reference point alone in the others, whose sigma only the reference point needs."""
    points = grid["delay_points"]
    return points if study == montecarlo.DIE_MM else [p for p in points if p == montecarlo.REFERENCE_POINT]


def point_libraries(build, points):
    """The library of each Monte Carlo point: the fbb corner's, or the zbb corner's where the generator withdraws
    both biases and no fbb library is written."""
    found = {}
    for vdd, temp in points:
        paths = [Path(build) / "lib" / f"ridge_hd__{corners.corner_name(temp, vdd, bias)}.lib" for bias in ("fbb", "zbb")]
        path = next((p for p in paths if p.is_file()), None)
        if path is None:
            raise SystemExit(f"the distribution model at {vdd:g} V, {temp:g} C needs {paths[0]} or {paths[1].name}")
        found[(vdd, temp)] = path
    return found


def adder_path(reference, workdir):
    """The adder's worst path on the reference library, and the cells whose arcs the distribution model times."""
    header = kit.header()
    library = coverage.read(Path(reference).read_text())
    slew = montecarlo.stage_estimate(library, header)
    load = montecarlo.FANOUT * montecarlo.fanout_capacitance(library, header)
    verilog, top = generator.ADDER
    try:
        return mcparts.adder_path(reference, ROOT / verilog, top, Path(workdir), slew, load)
    except mcparts.PartError as error:
        raise SystemExit(f"monte carlo: {error}") from None


DIST_CI = "distribution"
DIST_RUN = "distribution_run"


def kept_blocks(folder):
    return {study: montecarlo.load_measured(Path(folder) / f"{study}.pickle")
            for study in (montecarlo.DIE_MM, montecarlo.DIE, montecarlo.MISMATCH)}


def run_distribution(runner, build, command, run_name, work=None, apart=""):
    """The delay distribution model from the Monte Carlo blocks that the run kept, and its playback; apart keeps
    the files of `ridge-bias montecarlo` beside the CI sample's."""
    folder = Path(work) if work else Path(build) / "montecarlo"
    try:
        blocks = kept_blocks(folder)
        libraries = point_libraries(build, [point for point, _ in blocks[montecarlo.DIE_MM].plan.dist])
        written, comparisons, left = playback.run_model(runner, blocks, libraries, Path(build) / "dist" / apart,
                                                        run_name, kit.header())
        text = playback.report_text(written, comparisons, left, blocks, command)
    except (montecarlo.MonteCarloError, distribution.DistributionError, playback.PlaybackError) as error:
        raise SystemExit(f"distribution: {error}") from None
    path = Path(build) / "report" / ("distribution_run.md" if apart else "distribution.md")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"distribution model: {len(written)} files in {Path(build) / 'dist'}, report {path}", flush=True)
    for c in comparisons:
        print(f"  playback {c.path} {c.start} {c.probability:.0%}: {c.played * 1e6:.4g} us against "
              f"{c.sampled * 1e6:.4g} us sampled, {c.error:+.1%} ({'pass' if c.passes else 'miss'})", flush=True)
    return comparisons, left


def distribution_rows(comparisons, left, prefix, corner=montecarlo.REFERENCE_LIBRARY):
    """The pending row of each path whose rows are left out, with its worst figure."""
    rows = []
    for name, keys in sorted(left.items()):
        worst = max((c for c in comparisons if c.path == name), key=lambda c: abs(c.error))
        rows.append((f"{prefix}:{corner}:{name.replace(' ', '_')}",
                     f"{worst.error:+.1%} at the {worst.probability:.0%} quantile, {worst.start} start "
                     f"({worst.played * 1e6:.4g} us played back against {worst.sampled * 1e6:.4g} us over "
                     f"{worst.samples} transistor-level samples); its rows are left out of the model: "
                     + ", ".join(playback.row_label(key) for key in keys)))
    return rows


def merge_distribution(comparisons, left, pending=None):
    """The pending rows of the main job's model replace those of its last run."""
    pending = Path(pending) if pending else ROOT / "signoff" / "pending"
    if not pending.is_file():
        raise SystemExit(f"{pending} is missing")
    pending.write_text(grid.merge_pending(pending.read_text(), distribution_rows(comparisons, left, DIST_RUN),
                                          prefix=f"{DIST_RUN}:"))


def replay(runner, build, run=False):
    """The model's file at the reference point played back against the block that made it, without writing it
    again."""
    folder = Path(build) / "montecarlo" / ("run" if run else "")
    path = Path(build) / "dist" / ("run" if run else "") / f"{montecarlo.REFERENCE_LIBRARY}.csv"
    try:
        mixed = montecarlo.load_measured(folder / f"{montecarlo.DIE_MM}.pickle")
        library = point_libraries(build, [montecarlo.REFERENCE_POINT])[montecarlo.REFERENCE_POINT]
        _, rows = distribution.read(path)
        units = kit.header()
        rows = {distribution.row_key(r): r for r in rows}
        names = playback.complete(mixed, rows)
        comparisons = playback.compare(runner, mixed, rows, playback.Nominal(coverage.read(library.read_text()),
                                                                             units), names)
    except (montecarlo.MonteCarloError, distribution.DistributionError, playback.PlaybackError) as error:
        raise SystemExit(f"playback: {error}") from None
    for name, _ in playback.PATHS:
        if name not in names:
            print(f"{name}: not played back, because the model leaves out rows of its stages")
    for c in comparisons:
        print(f"{c.path} {c.start} {c.probability:.0%}: {c.played * 1e6:.4g} us against {c.sampled * 1e6:.4g} us "
              f"sampled, {c.error:+.1%} ({'pass' if c.passes else 'miss'})")
    return comparisons


def compare_kits(build, command):
    """build/report/kits.md and kits.svg from the sky130 and SG13G2 generator studies of the same build."""
    build = Path(build)
    try:
        found = [kit_compare.read_kit("sky130", build / "generator", build / "report" / "generator.json"),
                 kit_compare.read_kit("sg13g2", build / "generator_sg13g2", build / "generator_sg13g2" /
                                      "generator.json")]
        folder = build / "report"
        folder.mkdir(parents=True, exist_ok=True)
        kit_compare.plot_svg(found, folder / "kits.svg")
        text = kit_compare.section(found, f"`{command}` on the generator studies of this build")
    except kit_compare.CompareError as error:
        raise SystemExit(f"compare-kits: {error}") from None
    path = folder / "kits.md"
    path.write_text("# Body-bias generators of two kits\n\n" + text + "\nkits.svg beside this report plots both "
                    "kits' loaded V_BSP and V_BSN against VDD at -15, 25 and 75 C.\n")
    return path


def proof_corners(build, summary=None):
    """The corners of `make run`'s proof: zbb at each of its supplies, and fbb where the run's summary, or else
    BUILD/lib, holds that library, because the generator withdraws the bias at the others."""
    names = []
    for vdd in proof.SUPPLIES:
        names.append(corners.corner_name(proof.TEMP, vdd, "zbb"))
        fbb = corners.corner_name(proof.TEMP, vdd, "fbb")
        written = ((summary.get(fbb) or {}).get("library") if summary is not None
                   else (Path(build) / "lib" / f"ridge_hd__{fbb}.lib").is_file())
        if written:
            names.append(fbb)
    return names


def run_proof(runner, build, command, names):
    """The adder proof at each corner named, from the libraries in BUILD/lib; returns its misses."""
    libraries = [Path(build) / "lib" / f"ridge_hd__{name}.lib" for name in names]
    absent = [path for path in libraries if not path.is_file()]
    if absent:
        raise SystemExit(f"the proof needs {', '.join(str(p) for p in absent)}; run `ridge-bias ci`, "
                         f"`ridge-bias all` or `ridge-bias cells` at those corners first")
    results = proof.run_points(runner, libraries, Path(build) / "proof")
    path = proof.write(build, results, command)
    print(f"proof report: {path}", flush=True)
    for name, result in results.items():
        if isinstance(result, Exception):
            print(f"proof {name}: not proved: {result}", flush=True)
            continue
        for edge in result.spice:
            print(f"proof {name}: {result.path.start} to {result.path.end}, {edge} start, "
                  f"{result.timing[edge][1].delay * 1e6:.4g} us in OpenSTA with case analysis "
                  f"({result.timing[edge][0].delay * 1e6:.4g} us without), {result.spice[edge][0] * 1e6:.4g} us "
                  f"at transistor level, {result.error(edge):+.2%}", flush=True)
    return proof.misses(results)


def check_proof(missed):
    if missed:
        raise SystemExit("the adder proof misses its bound over a whole timed path:\n" + "\n".join(missed))


def check_distribution(comparisons, left, pending=None):
    """Every path that misses stands on signoff/pending, and none that passes does."""
    pending = Path(pending) if pending else ROOT / "signoff" / "pending"
    if not pending.is_file():
        raise SystemExit(f"{pending} is missing")
    prefix = f"{DIST_CI}:{montecarlo.REFERENCE_LIBRARY}:"
    listed = {line.split()[0] for line in pending.read_text().splitlines() if line.startswith(prefix)}
    wanted = dict(distribution_rows(comparisons, left, DIST_CI))
    missing = sorted(set(wanted) - listed)
    if missing:
        raise SystemExit("distribution: the model misses and signoff/pending does not list it: "
                         + "; ".join(f"{key}  {wanted[key]}" for key in missing))
    stale = sorted(listed - set(wanted))
    if stale:
        raise SystemExit(f"distribution: signoff/pending lists {', '.join(stale)}, whose paths pass")


def run_montecarlo(runner, build, command, fits, ci, work=None, name="montecarlo"):
    try:
        results = montecarlo_studies(runner, build, fits, ci, work=work)
    except (montecarlo.MonteCarloError, generator.GeneratorError, devices.DeviceError) as error:
        raise SystemExit(f"monte carlo: {error}") from None
    path = montecarlo.write(results, build, command, name)
    print(f"monte carlo report: {path}", flush=True)
    for result in results:
        for name, value in result.figures().items():
            print(f"  {name} = {value:.4g}", flush=True)
    return results


def bench_montecarlo(build):
    """signoff's bench: both Monte Carlo studies' comparisons again from the samples that CI measured.

    A planted fault runs in a copy of the project, whose decks name other paths and so miss the cache, so the bench
    reads the measured samples and never runs a deck."""
    try:
        results = montecarlo_studies(None, build, None, ci=True, log=lambda *a, **k: None, measured=True)
    except (montecarlo.MonteCarloError, generator.GeneratorError, devices.DeviceError, kit.KitError) as error:
        raise SystemExit(str(error)) from None
    for result in results:
        for name, value in result.figures().items():
            print(f"{name} = {value:.6g}")
    return 0


def bench_devices(build):
    """signoff's bench: the device study again, its decks read from the cache where they were run before."""
    library = Path(build) / "lib" / f"ridge_hd__{LOAD_LIBRARY}.lib"
    if not library.is_file():
        raise SystemExit(f"the device bench needs {library}; run `ridge-bias ci` first")
    runner = Runner(build, quiet=True)
    try:
        result = devices.Study(runner, library, build=build, work=os.environ.get("SIGNOFF_DIR")).run()
    except (devices.DeviceError, generator.GeneratorError, kit.KitError) as error:
        raise SystemExit(str(error)) from None
    for name, value in result.figures().items():
        print(f"{name} = {value:.6g}")
    for line in result.missing:
        print(line, file=sys.stderr)
    return 0


def signoff_bias(path, corner):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"{path}: {error}") from None
    for entry in config.get("corner", []):
        if entry.get("name") == corner:
            params = entry.get("params", {})
            if "vpb" not in params or "vnb" not in params:
                raise SystemExit(f"{path}: corner {corner} sets no vpb and vnb params")
            return float(params["vpb"]), float(params["vnb"])
    raise SystemExit(f"{path}: no corner {corner}")


def check_bias(found, committed, corner, tolerance=BIAS_TOLERANCE_V):
    """The loaded generator output and the bias that signoff simulates must be the same circuit."""
    for well, fresh, kept in (("VPB", found[0], committed[0]), ("VNB", found[1], committed[1])):
        if abs(fresh - kept) > tolerance:
            raise SystemExit(f"{corner}: the loaded generator gives {well} = {fresh:.3f} V, {SIGNOFF} holds "
                             f"{kept:.3f} V; the library and signoff would simulate different wells")


def fbb_libraries(runner, result, names, cell_names, build, command):
    biases = {}
    for name in names:
        found = result.point(name)
        if not found.biased:
            print(f"{name}: the generator withdraws the bias, so the library equals {name[:-3]}zbb", flush=True)
            continue
        check_bias((found.vpb, found.vnb), signoff_bias(ROOT / SIGNOFF, name), name)
        biases[name] = (found.vpb, found.vnb)
    return characterise(runner, list(biases), cell_names, build, str(Path(build) / "lib"), command, biases)


def plain_library(runner, build, command):
    """The reference corner from the kit's plain netlist, for the plain bound against the kit's own tables."""
    with kit.simulating(kit.cell_netlist()):
        return characterise(runner, [REFERENCE], RUN_CELLS, build, str(Path(build) / PLAIN_LIB), command)


# the operating-point grid of the main job: every supply and temperature of the generator study with the wells at
# the rails, and with the loaded generator's bias wherever it applies one
GRID_SUPPLIES = generator.LIBRARY_SUPPLIES
GRID_TEMPS = generator.LIBRARY_TEMPS


def grid_names(bias):
    return [corners.corner_name(temp, vdd, bias) for temp in GRID_TEMPS for vdd in GRID_SUPPLIES]


# the studies that others wait for: the reference library, which the generator's load and the device study are
# mapped onto, the generator, whose wells the fbb corners take, and the device study and the fbb library at 0.40 V
# and 25 C, which the Monte Carlo takes
CRITICAL = (f"cells {REFERENCE}", "generator", "devices", f"cells {CI_FBB}", "montecarlo")


def main_job_rank(study):
    return 0 if any(study == name or study.startswith(name + " ") for name in CRITICAL) else 1


def main_job(runner, build, command):
    """The main job: the reference library, the grid's zbb corners and the plain-netlist library, then the
    generator, the device study and the fbb corners as each can start, side by side on one pool of ngspice
    workers, and the Monte Carlo once every library is written.

    Returns the summary of every corner written, and the generator's points of the grid where it withdraws both
    biases."""
    lib = str(Path(build) / "lib")
    runner.rank = main_job_rank
    threads = ThreadPoolExecutor(max_workers=2 * len(grid_names("zbb")) + 5)
    try:
        reference_job = threads.submit(characterise, runner, [REFERENCE], RUN_CELLS, build, lib, command)
        plain_job = threads.submit(plain_library, runner, build, command)
        corner_jobs = {name: threads.submit(characterise, runner, [name], RUN_CELLS, build, lib, command)
                       for name in grid_names("zbb")}
        # the generator's load and the device study are mapped onto the reference library
        summary = reference_job.result()
        generator_job = threads.submit(run_generator, runner, build, command, False)
        devices_job = threads.submit(run_devices, runner, build, command)
        result = generator_job.result()
        withdrawn = {}
        for name in grid_names("fbb"):
            found = result.point(name)
            if not found.biased:
                print(f"{name}: the generator withdraws both biases, so the library equals {name[:-3]}zbb and none "
                      f"is written", flush=True)
                withdrawn[name] = found
                continue
            if name == CI_FBB:
                check_bias((found.vpb, found.vnb), signoff_bias(ROOT / SIGNOFF, name), name)
            corner_jobs[name] = threads.submit(characterise, runner, [name], RUN_CELLS, build, lib, command,
                                               {name: (found.vpb, found.vnb)})
        # the distribution model times its arcs at the centre of every point's own library, so the Monte Carlo
        # waits for them all
        for name, job in corner_jobs.items():
            summary.update(job.result())
        found = devices_job.result()
        run_montecarlo(runner, build, command, found.fits, False)
        plain_job.result()
    except BaseException:
        # the workers go first, so that every study waiting on them ends at once
        runs.stop_all()
        threads.shutdown(wait=False, cancel_futures=True)
        raise
    threads.shutdown()
    return summary, withdrawn


def save_summary(build, summary, ledger, mapped=None):
    path = Path(build) / "report" / "cells.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corners": summary, "cost": ledger.rows, "cost_by_cell": ledger.parts,
                                "mapped": mapped or {}}, indent=1) + "\n")
    return path


def map_libraries(summary, build):
    """Maps the small design and the adder onto every library written; fails naming each that can't be mapped."""
    libraries = [entry["library"] for entry in summary.values() if entry["library"]]
    if not libraries:
        raise SystemExit("no library was written, so no design can be mapped")
    found = {}
    for verilog, top in MAP_DESIGNS:
        try:
            counts = synth.map_all(libraries, str(ROOT / verilog), top, str(Path(build) / "synth" / top))
        except synth.SynthError as error:
            raise SystemExit(str(error)) from None
        for library, cells_used in counts.items():
            print(f"yosys mapped {top} onto {Path(library).name}: {sum(cells_used.values())} cells "
                  f"({', '.join(f'{k} {v}' for k, v in sorted(cells_used.items()))})", flush=True)
        found[top] = {Path(library).stem: cells_used for library, cells_used in counts.items()}
    return found


def main(argv=None):
    runs.handle_stop()
    try:
        return dispatch(argv)
    except (corners.CornerError, kit.KitError, generator.GeneratorError) as error:
        raise SystemExit(str(error)) from None
    except KeyboardInterrupt:
        print("stopped; every deck that finished is in the cache, and the next run reads it from there", flush=True)
        raise SystemExit(130) from None
    finally:
        runs.stop_all()


def dispatch(argv=None):
    parser = argparse.ArgumentParser(prog="ridge-bias")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=None)
    sub = parser.add_subparsers(dest="study", required=True)
    cell_parser = sub.add_parser("cells", help="characterise cells at operating points")
    cell_parser.add_argument("--corner", action="append")
    cell_parser.add_argument("--cell", action="append")
    cell_parser.add_argument("--out", help="folder for the Liberty files (default BUILD/lib)")
    cell_parser.add_argument("--plain", action="store_true",
                             help="simulate the kit's plain netlist, for the comparison with its tables")
    sub.add_parser("extract", help="extract the library cells from the kit's layouts with Magic")
    sub.add_parser("ci", help="the fixed CI sample, written afresh and mapped with Yosys")
    sub.add_parser("all", help="the main job on embedded defaults")
    gen_parser = sub.add_parser("generator", help="the PBB and NBB generators over supply and temperature")
    gen_parser.add_argument("--size", action="store_true",
                            help="search the output stage multipliers by the level scan, and print them; with "
                                 "another kit, run its sink, reference and trip searches and size its output stage")
    gen_parser.add_argument("--kit", default=kits.SKY130.name,
                            help=f"the kit whose devices build the generators ({', '.join(kits.KITS)}; default "
                                 f"{kits.SKY130.name})")
    sub.add_parser("devices", help="the device fits, the recomputed V_thp0 and V_thn0 and the mean-bias prediction")
    sub.add_parser("montecarlo", help="the main job's Monte Carlo alone, on the libraries that BUILD/lib holds, "
                                      "kept apart from the CI sample's")
    play_parser = sub.add_parser("playback", help="the delay distribution model at the reference point played back "
                                                  "in ngspice against the transistor-level paths of its block")
    play_parser.add_argument("--run", action="store_true", help="the model of `ridge-bias montecarlo`, not the CI "
                                                                "sample's")
    proof_parser = sub.add_parser("proof", help="the adder mapped, timed by OpenSTA and run at transistor level on "
                                                "the libraries that BUILD/lib holds")
    proof_parser.add_argument("--corner", action="append",
                              help="a corner of BUILD/lib (default zbb at 0.40, 0.50 and 0.80 V, 25 C, and fbb "
                                   "where that library is written)")
    report_parser = sub.add_parser("report", help="the summary of the last run, with signoff's figures")
    report_parser.add_argument("--plain", action="store_true", help="the plain-netlist library's kit median")
    report_parser.add_argument("--signoff", default=report.CONFIGURATION,
                               help="the signoff configuration whose figures the summary carries (default ridge)")
    bench_parser = sub.add_parser("bench-generator", help="signoff's bench of the generator macro, at the corner it sets")
    bench_parser.add_argument("--loaded", action="store_true", help="with the wells of the generator study's load")
    bench_parser.add_argument("--kit", default=kits.SKY130.name,
                              help=f"the kit whose macro the bench runs (default {kits.SKY130.name})")
    levels_parser = sub.add_parser("bench-levels", help="signoff's bench of the library cells' levels under the "
                                                        "kit's mismatch, at the corner and wells it sets")
    levels_parser.add_argument("--cell", action="append",
                               help="a cell of the bench (default the nine library cells)")
    sub.add_parser("bench-devices", help="signoff's bench of the device study's figures")
    sub.add_parser("bench-montecarlo", help="signoff's bench of the Monte Carlo comparisons")
    sub.add_parser("compare-kits", help="both kits' loaded generators side by side, from the generator studies "
                                        "that BUILD holds")
    args = parser.parse_args(argv)

    command = "ridge-bias " + " ".join(argv if argv is not None else sys.argv[1:])
    if args.study == "report":
        try:
            print(report.plain(args.build) if args.plain else report.write(args.build, args.signoff))
        except report.ReportError as error:
            raise SystemExit(str(error)) from None
        return 0
    if args.study == "bench-generator":
        chosen = kits.get(args.kit)
        folder = Path(args.build) / "generator" if chosen is kits.SKY130 else generator.kit_folder(args.build, chosen)
        try:
            load = folder / f"{generator.load_name(chosen)}.sp" if args.loaded else None
            figures = generator.run_bench(os.environ, load, chosen)
        except generator.GeneratorError as error:
            raise SystemExit(str(error)) from None
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    if args.study == "bench-levels":
        try:
            figures = mismatch_levels.run_bench(os.environ, args.cell or generator.LIBRARY_CELLS)
        except mismatch_levels.LevelsError as error:
            raise SystemExit(str(error)) from None
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    if args.study == "bench-devices":
        # the cache was filled by ridge-bias ci, whose extraction this reads
        kit.simulate((Path(args.build) / "extract" / extract.LIBRARY_FILE).resolve())
        return bench_devices(args.build)
    if args.study == "bench-montecarlo":
        kit.simulate((Path(args.build) / "extract" / extract.LIBRARY_FILE).resolve())
        return bench_montecarlo(args.build)
    if args.study == "compare-kits":
        print(f"kit comparison: {compare_kits(args.build, command)}")
        return 0
    if args.study == "extract":
        extracted(args.build)
        return 0
    if args.study == "generator" and args.kit != kits.SKY130.name:
        chosen = kits.get(args.kit)
        runner = Runner(args.build, args.jobs)
        if args.size:
            study = kit_study(runner, args.build, chosen, ci=False)
            try:
                study.sizes, _ = study.search()
                study.sizes, _ = study.output_stage()
            except generator.GeneratorError as error:
                raise SystemExit(str(error)) from None
            print(", ".join(f"{key} = {getattr(study.sizes, key)}"
                            for key in generator.SEARCHED + ("pbb_mul_out", "nbb_mul_out")))
            runner.report()
            return 0
        run_kit_generator(runner, args.build, command, chosen, ci=False)
        runner.report()
        return 0
    if args.study == "cells" and args.plain:
        kit.simulate(kit.cell_netlist())
    else:
        extracted(args.build)
    runner = Runner(args.build, args.jobs)
    if args.study == "devices":
        run_devices(runner, args.build, command)
        runner.report()
        return 0
    if args.study == "montecarlo":
        found = run_devices(runner, args.build, command)
        work = Path(args.build) / "montecarlo" / "run"
        run_montecarlo(runner, args.build, command, found.fits, ci=False, work=work, name="montecarlo_run")
        comparisons, left = run_distribution(runner, args.build, command, "montecarlo", work, "run")
        merge_distribution(comparisons, left)
        runner.report()
        return 0
    if args.study == "playback":
        replay(runner, args.build, run=args.run)
        runner.report()
        return 0
    if args.study == "proof":
        missed = run_proof(runner, args.build, command, args.corner or proof_corners(args.build))
        runner.report()
        check_proof(missed)
        return 0
    if args.study == "generator" and args.size:
        library = Path(args.build) / "lib" / f"ridge_hd__{LOAD_LIBRARY}.lib"
        if not library.is_file():
            characterise(runner, [LOAD_LIBRARY], CI_CELLS, args.build, str(library.parent), command)
        load = generator.adder_load(library, Path(args.build) / "generator" / "synth")
        sizes = generator.size_output_stage(runner, load, corners.parse(REFERENCE))
        print(f"pbb_mul_out = {sizes.pbb_mul_out}, nbb_mul_out = {sizes.nbb_mul_out}")
        runner.report()
        return 0
    if args.study == "generator":
        run_generator(runner, args.build, command, ci=False)
        runner.report()
        return 0
    mapped = None
    if args.study == "cells":
        out = args.out or str(Path(args.build) / (PLAIN_LIB if args.plain else "lib"))
        names = args.corner or CI_CORNERS
        # an fbb corner takes the bias that signoff simulates for it
        biases = {name: signoff_bias(ROOT / SIGNOFF, name) for name in names if name.endswith("_fbb")}
        summary = characterise_many(runner, names, args.cell or CI_CELLS, args.build, out, command, biases)
    elif args.study == "ci":
        lib = str(Path(args.build) / "lib")
        summary = characterise(runner, [REFERENCE], CI_CELLS, args.build, lib, command)
        summary.update(characterise(runner, [c for c in CI_CORNERS if c != REFERENCE], CI_LOW_CELLS, args.build, lib,
                                    command))
        result = run_generator(runner, args.build, command, ci=True)
        summary.update(fbb_libraries(runner, result, [CI_FBB], CI_LOW_CELLS, args.build, command))
        mapped = map_libraries(summary, args.build)
        found = run_devices(runner, args.build, command)
        run_montecarlo(runner, args.build, command, found.fits, ci=True)
        played = run_distribution(runner, args.build, command, "ci")
        proved = run_proof(runner, args.build, command, [CI_FBB])
        run_kit_generator(runner, args.build, command, kits.SG13G2, ci=True)
    else:
        start = time.time()
        summary, withdrawn = main_job(runner, args.build, command)
        merge_distribution(*run_distribution(runner, args.build, command, "all"))
        mapped = map_libraries(summary, args.build)
        path = grid.write({name: entry for name, entry in summary.items() if name != REFERENCE}, withdrawn,
                          runner.ledger, args.build, command, time.time() - start, ROOT)
        print(f"grid report: {path}", flush=True)
        proved = run_proof(runner, args.build, command, proof_corners(args.build, summary))
    runner.report()
    if args.study != "cells" or not (args.out or args.plain):
        save_summary(args.build, summary, runner.ledger, mapped)
    if args.study == "ci":
        check_budget(runner.ledger)
        check_distribution(*played)
    if args.study in ("ci", "all"):
        check_proof(proved)
    return 0


if __name__ == "__main__":
    sys.exit(main())
