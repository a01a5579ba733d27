import re
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, kit
from .kit import KitError


@dataclass(frozen=True)
class Kit:
    """What a deck must know of a process kit: its models, devices, units and rules."""
    name: str                  # the project's name of the kit
    pdk: str                   # the kit's folder under $PDK_ROOT, and its PDK variable
    signoff: str               # signoff's name of the kit
    pmos: str                  # the cells' own devices, as a deck instantiates them
    nmos: str
    geometry_unit: float       # metres in one unit of w and l as the models take them
    junctions: str             # "drawn": a deck gives ad, as, pd and ps; "model": the device computes them
    gmin_check: str            # "gmin": the generator is checked at a smaller gmin; "shunt": by shunt resistors
    model_file: str            # under the kit's folder
    sections: dict = field(default_factory=dict)    # typical, die, mismatch -> the model file's sections
    cells: str = ""            # the standard-cell library's name
    cell_netlist: str = ""     # under the kit's folder
    cell_liberty: str = ""
    device_prefix: str = ""    # what the kit's device names share, before the short names that the project uses
    devices: str = ""          # a pattern that matches the kit's transistors as a deck instantiates them
    widths_um: tuple = ()      # least and most width of one finger of its core devices, where the project holds them
    lengths_um: tuple = ()
    corner_temps: tuple = ()   # the lowest and highest temperature of the kit's own cell corners, C

    def root(self):
        path = kit.pdk_root() / self.pdk
        if not path.is_dir():
            raise KitError(f"no kit {self.name} at $PDK_ROOT/{self.pdk}")
        return path

    def model_lib(self):
        # sky130's decks read the project's filtered copy of the continuous library (kit.model_lib)
        if self.name == "sky130":
            return kit.model_lib()
        path = self.root() / self.model_file
        if not path.is_file():
            raise KitError(f"{self.name} has no model file {self.model_file}")
        return path

    def spiceinit(self):
        return self.root() / "libs.tech" / "ngspice" / ".spiceinit"

    def osdi(self):
        """The compiled models that the kit's own .spiceinit loads, as paths."""
        if self.name == "sky130":
            return []
        path = self.spiceinit()
        if not path.is_file():
            raise KitError(f"{self.name} has no .spiceinit at {path}")
        found = []
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"\s*osdi\s+'?([^'\s]+)'?\s*", line)
            if not match:
                continue
            text = match.group(1).replace("$PDK_ROOT", str(kit.pdk_root())).replace("$PDK", self.pdk)
            if "$" in text:
                raise KitError(f"{path}: osdi path {match.group(1)} names a variable other than PDK_ROOT and PDK")
            if not Path(text).is_file():
                raise KitError(f"{path}: no compiled model {text}")
            found.append(Path(text))
        if not found:
            raise KitError(f"{path} loads no compiled models")
        return found

    def control_lines(self):
        """Lines at the head of a deck's control section that load the kit's compiled models before the circuit
        is parsed, as the kit's .spiceinit does."""
        return [f"pre_osdi {path}" for path in self.osdi()]

    def length(self, um):
        """A width or length given in um, in the units that the kit's models take."""
        return um * 1e-6 / self.geometry_unit

    def device(self, short):
        return self.device_prefix + short

    def transistor(self, line):
        return bool(self.devices) and re.match(self.devices, line, re.IGNORECASE) is not None


SKY130 = Kit(name="sky130", pdk="sky130A", signoff="sky130", pmos="sky130_fd_pr__pfet_01v8",
             nmos="sky130_fd_pr__nfet_01v8", geometry_unit=1e-6, junctions="drawn", gmin_check="gmin",
             model_file="libs.tech/combined/continuous/sky130.lib.spice",
             sections={"typical": "tt", "die": "mc", "mismatch": "tt_mm"}, cells=kit.LIBRARY,
             cell_netlist=f"libs.ref/{kit.LIBRARY}/spice/{kit.LIBRARY}.spice",
             cell_liberty=f"libs.ref/{kit.LIBRARY}/lib/{kit.LIBRARY}__tt_025C_1v80.lib",
             device_prefix="sky130_fd_pr__", devices=r"^\s*[xm]\S*\s.*\bsky130_fd_pr__[np]fet\w*",
             corner_temps=corners.MODEL_TEMPERATURES)

# sg13_lv_nmos takes SI units, so w=1 l=0.13 is a device a metre wide, with no error or warning
SG13G2 = Kit(name="sg13g2", pdk="ihp-sg13g2", signoff="ihp-sg13g2", pmos="sg13_lv_pmos", nmos="sg13_lv_nmos",
             geometry_unit=1.0, junctions="model", gmin_check="shunt",
             model_file="libs.tech/ngspice/models/cornerMOSlv.lib",
             sections={"typical": "mos_tt", "die": "mos_tt_stat", "mismatch": "mos_tt_mismatch"},
             cells="sg13g2_stdcell", cell_netlist="libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             cell_liberty="libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
             devices=r"^\s*x\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b", widths_um=(0.15, 10.0), lengths_um=(0.13, 10.0),
             corner_temps=(-40.0, 125.0))

KITS = {k.name: k for k in (SKY130, SG13G2)}


def get(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; the kits are {', '.join(KITS)}")
    return KITS[name]
