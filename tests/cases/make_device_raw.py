"""Writes device_a2_TEMP.raw, one gate sweep of PBB M_A2 (pfet_01v8_hvt 1/0.15 um) at VDS = 0.2 V and each
temperature of the device study, and the decks that made them as device_a2_TEMP.sp.

Run it from the repository's root with the package installed; the committed decks name the model file by
$PDK_ROOT and $PDK, not by this machine's path."""
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ridgebias import devices, kit

CASES = Path(__file__).resolve().parent
MODELS = "$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice"
BIAS = ((0.20, 0.0),)


def name(temp):
    return f"device_a2_{'n' if temp < 0 else ''}{abs(temp):02.0f}C"


def main():
    device = devices.device_for(devices.devices_of(), "PBB M_A2")
    for temp in devices.TEMPS:
        made = devices.sweep_deck(device, temp, BIAS, label=f"raw case {temp:g}C")
        text = made.text.replace("write out.raw", f"write {name(temp)}.raw")
        title, rest = text.split("\n", 1)
        text = f"{title}\n* written by tests/cases/make_device_raw.py\n{rest}"
        with tempfile.TemporaryDirectory() as work:
            (Path(work) / ".spiceinit").write_text("set num_threads=1\n")
            (Path(work) / f"{name(temp)}.sp").write_text(text)
            done = subprocess.run(["ngspice", "-b", f"{name(temp)}.sp"], cwd=work, capture_output=True, text=True)
            if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
                sys.exit(done.stdout + done.stderr)
            shutil.copy(Path(work) / f"{name(temp)}.raw", CASES / f"{name(temp)}.raw")
        (CASES / f"{name(temp)}.sp").write_text(text.replace(str(kit.model_lib()), MODELS))
        print(f"generated {name(temp)}.raw")


if __name__ == "__main__":
    main()
