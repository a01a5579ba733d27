import argparse
import json
import sys
import time
from pathlib import Path

from . import cells, corners, coverage, kit, liberty, report, synth
from .run import Runner

CI_CELLS = ("inv_8", "nand3_4", "buf_2", "nand2_1", "xor2_1")
CI_CORNERS = ("tt_025C_1v80_zbb", "tt_025C_0v40_zbb")
REFERENCE = "tt_025C_1v80_zbb"
MAP_DESIGN = ("rtl/cmp4.v", "cmp4")
ROOT = Path(__file__).resolve().parent.parent
# ngspice's share of the CI budget for the cell sample: 35 minutes on two cores
CI_BUDGET_CPU_S = 4200.0
# The budget is judged on counts, because the same 132 decks and 6724 transients took from 3023 to 4120
# CPU-s in five runs on this machine. Costs are from `ridge-bias ci` in a fresh build folder on commit 50a33ad:
# a deck's start is the mean of its DC states decks, a transient the rest of a corner's CPU over its transients.
DECK_START_S = 8.44
TRANSIENT_S = {"tt_025C_1v80_zbb": 0.349, "tt_025C_0v40_zbb": 0.362}


def cost_estimate(ledger):
    """CPU-s of the decks and transients run, at the recorded cost of each corner; a corner without one fails."""
    total = 0.0
    for study, row in ledger.rows.items():
        corner = study.split()[-1]
        if not study.startswith("cells ") or corner not in TRANSIENT_S:
            raise SystemExit(f"no recorded cost for {study!r}; cost a corner before it enters CI")
        total += DECK_START_S * (row["decks"] + row["failed"]) + TRANSIENT_S[corner] * row["transients"]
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


def characterise(runner, corner_names, cell_names, build, out, command):
    header = kit.header()
    reference = corners.parse(REFERENCE)
    summary = {}
    for name in corner_names:
        corner = corners.parse(name)
        start = time.time()
        study = cells.Study(runner, corner, reference, cell_names, header)
        results = study.run()
        kept = [results[c] for c in cell_names if c in results]
        path = Path(out) / f"{liberty.library_name(corner)}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)
        reach = None
        if kept:
            path.write_text(liberty.Writer(corner, header, command).text(kept))
            try:
                reach = coverage.check_file(path)
            except coverage.CoverageError as error:
                raise SystemExit(f"{path}: {error}") from None
        summary[name] = {
            "library": str(path) if kept else None,
            "vdd": corner.vdd, "temp": corner.temp, "vpb": corner.vpb, "vnb": corner.vnb,
            "cells": {r.cell: {"points": [len(r.slews), len(r.loads)],
                               "worst_centre": r.worst}
                      for r in kept},
            "excluded": [{"cell": e.cell, "reason": e.reason} for e in study.excluded],
            "slew_floor": study.floor,
            "coverage": reach,
            "seconds": round(time.time() - start, 1),
        }
        print(f"{name}: {len(kept)} cells written to {path}, {len(study.excluded)} left out", flush=True)
        for entry in study.excluded:
            print(f"  left out: {entry.cell}: {entry.reason}", flush=True)
    return summary


def save_summary(build, summary, ledger):
    path = Path(build) / "report" / "cells.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corners": summary, "cost": ledger.rows}, indent=1) + "\n")
    return path


def map_libraries(summary, build):
    libraries = [entry["library"] for entry in summary.values() if entry["library"]]
    if not libraries:
        raise SystemExit("no library was written, so no design can be mapped")
    verilog, top = MAP_DESIGN
    counts = synth.map_all(libraries, str(ROOT / verilog), top, str(Path(build) / "synth"))
    for library, cells_used in counts.items():
        print(f"yosys mapped {top} onto {Path(library).name}: {sum(cells_used.values())} cells "
              f"({', '.join(f'{k} {v}' for k, v in sorted(cells_used.items()))})", flush=True)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ridge-bias")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=None)
    sub = parser.add_subparsers(dest="study", required=True)
    cell_parser = sub.add_parser("cells", help="characterise cells at operating points")
    cell_parser.add_argument("--corner", action="append")
    cell_parser.add_argument("--cell", action="append")
    cell_parser.add_argument("--out", help="folder for the Liberty files (default BUILD/lib)")
    sub.add_parser("ci", help="the fixed CI sample, written afresh and mapped with Yosys")
    sub.add_parser("all", help="the main job on embedded defaults")
    sub.add_parser("report", help="the summary of the last run, with signoff's figures")
    args = parser.parse_args(argv)

    command = "ridge-bias " + " ".join(argv if argv is not None else sys.argv[1:])
    if args.study == "report":
        print(report.write(args.build))
        return 0
    runner = Runner(args.build, args.jobs)
    if args.study == "cells":
        out = args.out or str(Path(args.build) / "lib")
        summary = characterise(runner, args.corner or CI_CORNERS, args.cell or CI_CELLS, args.build, out, command)
    else:
        summary = characterise(runner, CI_CORNERS, CI_CELLS, args.build, str(Path(args.build) / "lib"), command)
        map_libraries(summary, args.build)
    runner.report()
    if args.study != "cells" or not args.out:
        save_summary(args.build, summary, runner.ledger)
    if args.study == "ci":
        check_budget(runner.ledger)
    return 0


if __name__ == "__main__":
    sys.exit(main())
