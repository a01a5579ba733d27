import math
import re
from dataclasses import dataclass

NAME = re.compile(r"^(tt)_(n\d{2}|\d{3})C_(\d)v(\d{2})_(zbb|fbb)$")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    bias: str
    vpb: float
    vnb: float

    @property
    def kit_name(self):
        return self.name.rsplit("_", 1)[0]

    @property
    def section(self):
        return self.process


def parse(name, vpb=None, vnb=None):
    match = NAME.fullmatch(name)
    if not match:
        raise CornerError(f"corner name {name!r} is not of the form tt_025C_0v40_zbb")
    process, degrees, volts, hundredths, bias = match.groups()
    temp = -float(degrees[1:]) if degrees.startswith("n") else float(degrees)
    vdd = int(volts) + int(hundredths) / 100.0
    if bias == "zbb":
        if vpb is not None or vnb is not None:
            raise CornerError(f"{name}: a zbb corner has its wells at the rails")
        vpb, vnb = vdd, 0.0
    elif vpb is None or vnb is None:
        raise CornerError(f"{name}: an fbb corner needs the generator's VPB and VNB")
    try:
        vpb, vnb = float(vpb), float(vnb)
    except (TypeError, ValueError):
        raise CornerError(f"{name}: well voltages {vpb!r}, {vnb!r} are not numbers") from None
    if not (math.isfinite(vpb) and math.isfinite(vnb)):
        raise CornerError(f"{name}: well voltages {vpb}, {vnb} are not finite")
    return Corner(name, process, temp, vdd, bias, vpb, vnb)


# the kit's own hd Liberty corners run these models from -40 C to 100 C
MODEL_TEMPERATURES = (-40.0, 100.0)


def check_temperature(corner, limits=MODEL_TEMPERATURES):
    low, high = limits
    if not low <= corner.temp <= high:
        raise CornerError(f"{corner.name}: {corner.temp:g} C lies outside {low:g} C to {high:g} C, where the kit's "
                          f"own corners use these models")


def liberty_name(value):
    return f"{value:.2f}".replace(".", "v")


def point_name(temp, vdd):
    """The kit's name of the tt operating point at temp and vdd, as the macro's library takes it."""
    degrees = f"n{-temp:02.0f}" if temp < 0 else f"{temp:03.0f}"
    return f"tt_{degrees}C_{liberty_name(vdd)}"


def corner_name(temp, vdd, bias):
    """The name of the tt corner at temp and vdd with the wells at the rails (zbb) or at the generator's (fbb)."""
    return f"{point_name(temp, vdd)}_{bias}"
