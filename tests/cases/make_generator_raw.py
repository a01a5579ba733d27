"""Writes raw_generator.raw, and the deck that made it as raw_generator.sp, from the project's generator deck.

The sweep is at -15 C from 0.46 V to 0.60 V, where the PBB generator applies its bias and the NBB generator has
withdrawn its own, so V_BSP and V_BSN differ. Run it from the repository's root with the
package installed; the committed deck names the model file by $PDK_ROOT and $PDK, not by this machine's path."""
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ridgebias import generator, kit

CASES = Path(__file__).resolve().parent
MODELS = "$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice"


def main():
    made = generator.dc_deck(-15.0, sweep=(0.46, 0.60, 0.02), label="raw case -15C")
    text = made.text.replace("write out.raw", "let vbsp = v(vdd) - v(vpb)\nlet vbsn = v(vnb)\n"
                             "write raw_generator.raw v(vdd) pbb_n1 pbb_n2 nbb_n1 nbb_n2 vbsp vbsn i(vdd)")
    text = text.replace("* ridge-bias generator dc raw case -15C", "* raw case generator sweep with unequal vbsp and vbsn")
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / ".spiceinit").write_text("set num_threads=1\n")
        (Path(work) / "raw_generator.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "raw_generator.sp"], cwd=work, capture_output=True, text=True)
        if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
            sys.exit(done.stdout + done.stderr)
        shutil.copy(Path(work) / "raw_generator.raw", CASES / "raw_generator.raw")
    (CASES / "raw_generator.sp").write_text(text.replace(str(kit.model_lib()), MODELS))
    print("generated raw_generator.raw")


if __name__ == "__main__":
    main()
