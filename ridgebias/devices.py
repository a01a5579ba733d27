import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import lmfit
import numpy as np
from scipy import optimize, special

from . import deck, generator, kit

BOLTZMANN_V = 8.617333262e-5     # k/q in V/K
ZERO_C = 273.15
TEMPS = (-15.0, 5.0, 25.0, 50.0, 75.0)
FIT_TEMPS = (-15.0, 25.0, 75.0)
UNSEEN_TEMPS = (5.0, 50.0)
REFERENCE_TEMP = 25.0
DRAINS = (0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.40, 0.60, 0.80)
FORWARD = (0.1, 0.2, 0.3, 0.4)
FORWARD_DRAIN = 0.80
GATE_SWEEP = (-0.8, 0.8, 0.005)
GMIN = deck.GENERATOR_GMIN
# a sweep reads currents down to about 1e-19 A at -15 C, and abstol must lie a thousand times below the least
ABSTOL = 1e-22

# I0 and Vth can't be told apart from subthreshold currents, so I0 at 25 C is fixed at this current times W/L
# and each fitted Vth is a constant-current threshold
UNIT_CURRENT = 100e-9
# the floor carries at most 1% of a window's least current, because at ten times the floor it carried 10%, twice
# the bound on unseen points; the slope band is 3%, because at 5% the window reaches moderate inversion and the
# fits missed their own temperatures by up to 9% (nfet_01v8 0.42/20 at VDS = 0.8 V, VBS = 0.2 V)
FLOOR_RATIO = 100.0
SLOPE_SHARE = 0.03
WINDOW_POINTS = 5
# ngspice reads a drain current in steps of 4.3e-19 A (2^-61 of the larger branch currents that it sums), which
# near 1e-17 A moves the local slope by 10%; a point below this current is left out of the window
LEAST_CURRENT = 1e-15

# the specification's limit on points that a fit never saw
UNSEEN_LIMIT = 0.05
# limits of the macro's specification
TRANSITION_LIMIT_V = 1e-3
MEAN_BIAS_SHARE = 0.05
SINK_FIT_LIMIT = 0.25
# a grid point is away from the transition where the spread moves the mean bias by less than
# erfc(4/sqrt(2))/2 = 3.2e-5 of (on - off)
AWAY_SIGMAS = 4.0
# the sensitivity's second simulation shifts M_A2's threshold this far each way about the typical
SENSITIVITY_STEP_V = 0.002
SENSITIVITY_LIMIT = 0.2

TRANSITION_SWEEP = (0.10, 0.80, 0.002)
MISMATCH_SECTION = "tt_mm"
MISMATCH_COUNT = 40
MISMATCH_SEED = 1000
MISMATCH_DRAIN = 0.20
SHIFT_SPAN_V = 0.12
SHIFT_STEP_V = 0.0005
GRID_SUPPLIES = generator.LIBRARY_SUPPLIES
GRID_TEMPS = generator.LIBRARY_TEMPS


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    roles: tuple

    @property
    def sign(self):
        return -1 if self.model.startswith("pfet") else 1

    @property
    def key(self):
        return f"{self.model}_{self.w:g}x{self.l:g}".replace(".", "p")

    @property
    def label(self):
        return f"{self.model} {self.w:g}/{self.l:g}"

    @property
    def area(self):
        return self.w / self.l


def devices_of(sizes=generator.SIZES):
    """Every device type and size of the generator's references and second stages, and the cells' own."""
    (a2p_w, a2p_l), (a2n_w, a2n_l) = generator.FIXED["M_A2"], generator.FIXED["NBB M_A2"]
    # the cells' devices are those of sky130_fd_sc_hd__inv_8
    wanted = [
        ("pfet_01v8_hvt", a2p_w, a2p_l, "PBB M_A2"), ("pfet_01v8_hvt", 1.0, 0.15, "cells' PMOS"),
        (sizes.pbb_b2_model, sizes.pbb_b2_w, sizes.pbb_b2_l, "PBB M_B2"),
        ("nfet_01v8", a2n_w, a2n_l, "NBB M_A2"), ("nfet_01v8", 0.65, 0.15, "cells' NMOS"),
        (sizes.nbb_b2_model, sizes.nbb_b2_w, sizes.nbb_b2_l, "NBB M_B2"),
        ("pfet_01v8", sizes.a1_w, sizes.a1_l, "PBB M_A1"), ("pfet_01v8", sizes.b1_w, sizes.b1_l, "PBB M_B1"),
        ("nfet_01v8", sizes.a1_w, sizes.a1_l, "NBB M_A1"), ("nfet_01v8", sizes.b1_w, sizes.b1_l, "NBB M_B1"),
    ]
    found = {}
    for model, w, l, role in wanted:
        found.setdefault((model, float(w), float(l)), []).append(role)
    return tuple(Device(model, w, l, tuple(roles)) for (model, w, l), roles in found.items())


def device_for(devices, role):
    for device in devices:
        if role in device.roles:
            return device
    raise DeviceError(f"no device plays {role}")


def biases(drains=DRAINS, forward=FORWARD, forward_drain=FORWARD_DRAIN):
    return tuple((d, 0.0) for d in drains) + tuple((forward_drain, b) for b in forward)


# sweeps

def sweep_deck(device, temp, bias_list=None, section="tt", seed=None, copies=1, label=None):
    """One gate sweep of every bias of a device; source at ground, drain and body in the device's own sense."""
    bias_list = biases() if bias_list is None else bias_list
    lines, saves = [], []
    k = 0
    for vds, vbs in bias_list:
        for _ in range(copies):
            lines += [f"vd{k} d{k} 0 {device.sign * vds:g}", f"vb{k} b{k} 0 {device.sign * vbs:g}",
                      f"x{k} d{k} g 0 b{k} sky130_fd_pr__{device.model} w={device.w:g} l={device.l:g} "
                      f"{deck.junctions(device.w)}"]
            saves.append(f"i(vd{k})")
            k += 1
    start, stop, step = GATE_SWEEP
    s = device.sign
    tag = label or f"{device.label} {temp:g}C"
    return deck.make(f"device sweep {tag}", "device_iv.sp", temp, vectors=("v(g)",) + tuple(saves),
                     study="devices", generator=True, label=tag, model_lib=kit.model_lib(), section=section,
                     gmin=f"{GMIN:g}", abstol=f"{ABSTOL:g}", options=f"seed={seed}" if seed is not None else "",
                     instances="\n".join(lines), saves=" ".join(saves), start=f"{s * start:g}",
                     stop=f"{s * stop:g}", step=f"{s * step:g}")


@dataclass
class Curve:
    temp: float
    vds: float
    vbs: float
    vgs: np.ndarray
    current: np.ndarray


def read_sweep(plot, device, temp, bias_list=None, copies=1):
    """Drain current against gate voltage, both in the device's own sense, for each instance of sweep_deck."""
    bias_list = biases() if bias_list is None else bias_list
    try:
        vgs = device.sign * np.asarray(plot["v(g)"].real, float)
        order = np.argsort(vgs)
        found = []
        k = 0
        for vds, vbs in bias_list:
            for _ in range(copies):
                current = -device.sign * np.asarray(plot[f"i(vd{k})"].real, float)
                found.append(Curve(temp, vds, vbs, vgs[order], current[order]))
                k += 1
    except Exception as error:
        raise DeviceError(f"{device.label} at {temp:g} C: {error}") from None
    return found


def check_abstol(curves, abstol=ABSTOL):
    """The least current read must lie a thousand times above abstol, below which ngspice stops converging it."""
    least = min(float(np.min(np.abs(c.current))) for c in curves)
    if least < 1000 * abstol:
        raise DeviceError(f"a sweep reads {least:.3g} A, less than a thousand times its abstol of {abstol:g} A")
    return least


# fit window

@dataclass
class Window:
    start: int
    stop: int
    floor: float
    swing: float         # least swing of the curve, V/decade

    def of(self, values):
        return values[self.start:self.stop]

    def channel(self, current):
        """The drain current inside the window less the floor, which is the drain junction's."""
        return self.of(current) - self.floor


def window(vgs, current):
    """The points FLOOR_RATIO above the floor and above LEAST_CURRENT whose slope lies within SLOPE_SHARE of the steepest."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    if vgs.size < 3 * WINDOW_POINTS or vgs.shape != current.shape:
        raise DeviceError("a sweep is too short or ragged")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise DeviceError("a sweep holds a non-finite value")
    if np.any(np.diff(vgs) <= 0):
        raise DeviceError("a sweep's gate voltage is not increasing")
    if np.any(current <= 0):
        raise DeviceError("a sweep's drain current is not positive everywhere")
    floor = float(current.min())
    slope = np.gradient(np.log10(current), vgs)
    above = (current >= FLOOR_RATIO * floor) & (current >= LEAST_CURRENT)
    if not above.any():
        raise DeviceError(f"no point lies {FLOOR_RATIO:g} times above the leakage floor and above {LEAST_CURRENT:g} A")
    top = int(np.argmax(np.where(above, slope, -np.inf)))
    inside = above & (slope >= slope[top] / (1 + SLOPE_SHARE))
    low = high = top
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < vgs.size - 1 and inside[high + 1]:
        high += 1
    if low == 0 or high == vgs.size - 1:
        raise DeviceError(f"the fit window reaches the end of the sweep at {vgs[0 if low == 0 else -1]:g} V")
    if high - low + 1 < WINDOW_POINTS:
        raise DeviceError(f"the fit window holds {high - low + 1} points, fewer than {WINDOW_POINTS}")
    return Window(low, high + 1, floor, float(1 / slope[top]))


# the subthreshold equation

def thermal_voltage(temp):
    return BOLTZMANN_V * (temp + ZERO_C)


def log_unit(area, temp, power):
    return math.log(UNIT_CURRENT * area) + power * math.log((temp + ZERO_C) / (REFERENCE_TEMP + ZERO_C))


def log_current(values, area, temp, vgs, vds):
    """Natural log of eq. 1 at one temperature; the drain and body terms sit in this bias's threshold."""
    vt = thermal_voltage(temp)
    threshold = values["vth"] + values["vth_tc"] * (temp - REFERENCE_TEMP)
    return (log_unit(area, temp, values["i0_power"]) + (np.asarray(vgs) - threshold) / (values["m"] * vt)
            + math.log(-math.expm1(-vds / vt)))


@dataclass
class CurveFit:
    vds: float
    vbs: float
    values: dict
    errors: dict                   # parameter -> standard error
    windows: dict                  # temp -> (first vgs, last vgs, floor, least swing)
    worst: dict                    # temp -> worst relative error of the current inside the window

    @property
    def unseen(self):
        return max((self.worst[t], t) for t in UNSEEN_TEMPS)

    def threshold(self, temp):
        return self.values["vth"] + self.values["vth_tc"] * (temp - REFERENCE_TEMP)

    def log_i0(self, area, temp):
        return log_unit(area, temp, self.values["i0_power"])


def fit_curve(curves, area):
    """Eq. 1 fitted jointly over FIT_TEMPS to one bias; every temperature's curve weighs the same."""
    missing = [t for t in TEMPS if t not in curves]
    if missing:
        raise DeviceError(f"no curve at {', '.join(f'{t:g} C' for t in missing)}")
    first = curves[FIT_TEMPS[0]]
    windows = {t: window(c.vgs, c.current) for t, c in curves.items()}

    def residual(params):
        values = params.valuesdict()
        parts = []
        for temp in FIT_TEMPS:
            c, w = curves[temp], windows[temp]
            miss = log_current(values, area, temp, w.of(c.vgs), c.vds) - np.log(w.channel(c.current))
            parts.append(miss / math.sqrt(miss.size))
        return np.concatenate(parts)

    params = lmfit.Parameters()
    params.add("vth", value=0.5)
    params.add("vth_tc", value=-1e-3)
    params.add("i0_power", value=1.0)
    params.add("m", value=1.4, min=0.5, max=5.0)
    result = lmfit.minimize(residual, params)
    if not result.success or not result.errorbars:
        raise DeviceError(f"the fit at VDS {first.vds:g} V, VBS {first.vbs:g} V did not converge: {result.message}")
    values = result.params.valuesdict()
    worst = {}
    for temp, c in curves.items():
        w = windows[temp]
        model = np.exp(log_current(values, area, temp, w.of(c.vgs), c.vds))
        worst[temp] = float(np.max(np.abs(model / w.channel(c.current) - 1)))
    return CurveFit(first.vds, first.vbs, dict(values), {k: float(p.stderr) for k, p in result.params.items()},
                    {t: (float(c.vgs[windows[t].start]), float(c.vgs[windows[t].stop - 1]), windows[t].floor,
                         windows[t].swing) for t, c in curves.items()}, worst)


@dataclass
class DeviceFit:
    device: Device
    fits: dict                      # (vds, vbs) -> CurveFit
    eta: float
    eta_error: float
    gamma: float
    gamma_error: float
    vth0: float                     # threshold at zero drain and body bias, 25 C, from the same linear model

    @property
    def unseen(self):
        """Worst error on the unseen temperatures, with its temperature and bias."""
        return max(f.unseen + ((f.vds, f.vbs),) for f in self.fits.values())

    @property
    def passes(self):
        return self.unseen[0] <= UNSEEN_LIMIT

    def operating(self, vds, temp):
        """Threshold, slope factor and log I0 at VBS = 0, interpolated between the swept drain voltages."""
        drains = sorted(d for d, b in self.fits if b == 0)
        if not drains[0] - 1e-9 <= vds <= drains[-1] + 1e-9:
            raise DeviceError(f"{self.device.label}: VDS {vds:g} V lies outside the swept {drains[0]:g} to "
                              f"{drains[-1]:g} V")
        at = [self.fits[(d, 0.0)] for d in drains]
        return (float(np.interp(vds, drains, [f.threshold(temp) for f in at])),
                float(np.interp(vds, drains, [f.values["m"] for f in at])),
                float(np.interp(vds, drains, [f.log_i0(self.device.area, temp) for f in at])))

    def current(self, vgs, vds, temp):
        """Eq. 1 at VBS = 0 with the parameters interpolated to this drain voltage, in amps."""
        threshold, slope_factor, log_i0 = self.operating(vds, temp)
        vt = thermal_voltage(temp)
        return math.exp(log_i0 + (vgs - threshold) / (slope_factor * vt)) * -math.expm1(-vds / vt)


def coefficients(fits):
    """eta and gamma as the drain and body slopes of the 25 C thresholds: Vth = vth0 - eta VDS - gamma VBS."""
    points = [(f.vds, f.vbs, f.threshold(REFERENCE_TEMP)) for f in fits.values()]
    if len({p[0] for p in points}) < 2 or len({p[1] for p in points}) < 2:
        raise DeviceError("eta and gamma need thresholds at two drain and two body voltages")
    vds, vbs, vth = (np.array(column) for column in zip(*points))

    def residual(params):
        return params["vth0"] - params["eta"] * vds - params["gamma"] * vbs - vth

    params = lmfit.Parameters()
    params.add("vth0", value=float(vth.mean()))
    params.add("eta", value=0.05)
    params.add("gamma", value=0.2)
    result = lmfit.minimize(residual, params)
    p = result.params
    return p["eta"].value, p["eta"].stderr, p["gamma"].value, p["gamma"].stderr, p["vth0"].value


def fit_device(device, curves):
    """curves: temp -> list of Curve, one per bias."""
    by_bias = {}
    for temp, found in curves.items():
        for c in found:
            by_bias.setdefault((c.vds, c.vbs), {})[temp] = c
    fits = {}
    for bias, at in by_bias.items():
        try:
            fits[bias] = fit_curve(at, device.area)
        except DeviceError as error:
            raise DeviceError(f"{device.label} at VDS {bias[0]:g} V, VBS {bias[1]:g} V: {error}") from None
    eta, eta_error, gamma, gamma_error, vth0 = coefficients(fits)
    return DeviceFit(device, fits, eta, eta_error, gamma, gamma_error, vth0)


def worst_unseen(device_fits):
    """The largest unseen-temperature error over the devices, with the device's label."""
    if not device_fits:
        raise DeviceError("no device fit to judge")
    return max((f.unseen[0], f.device.label) for f in device_fits)


# eq. 10 and its NBB counterpart, thresholds at their operating drain voltage VDD/2

def pbb_vth0(vdd, vn1, temp, sensing, sink, multiplier):
    """V_thp0 of M_A2, with M_B2's threshold at VDS = VDD/2 and V_N2 = VDD/2."""
    _, mp, log_p = sensing.operating(vdd / 2, temp)
    vthn, mn, log_n = sink.operating(vdd / 2, temp)
    vt = thermal_voltage(temp)
    return vdd - vn1 + vthn * mp / mn + mp * vt * (log_p - log_n - math.log(multiplier))


def nbb_vth0(vdd, vn1, temp, sensing, sink, multiplier):
    """V_thn0 of NBB M_A2, with NBB M_B2's threshold at VSD = VDD/2 and V_N2 = VDD/2."""
    _, mn, log_n = sensing.operating(vdd / 2, temp)
    vthp, mp, log_p = sink.operating(vdd / 2, temp)
    vt = thermal_voltage(temp)
    return vn1 + vthp * mn / mp + mn * vt * (log_n - log_p - math.log(multiplier))


# eq. 11 to 13 and 18 to 22, derived again in doc/devices.rst

def mean_bias(vth0, mean, sigma, on, off=0.0):
    """Mean forward bias when a sensing threshold at or above vth0 applies `on` and one below it leaves `off`."""
    return off + (on - off) * 0.5 * special.erfc((vth0 - mean) / (math.sqrt(2) * sigma))


def bias_sensitivity(vth0, mean, sigma, on, off=0.0):
    """Derivative of mean_bias with respect to the mean threshold."""
    return (on - off) * math.exp(-((vth0 - mean) ** 2) / (2 * sigma ** 2)) / (math.sqrt(2 * math.pi) * sigma)


def switched_moment(vth0, mean, sigma, rate, on, off=0.0):
    """E[exp(rate V + d(V))] over V normal (mean, sigma), d = off below vth0 and on above, over exp(rate mean +
    rate^2 sigma^2 / 2), its value with d = 0."""
    below = 0.5 * special.erfc(-(vth0 - mean - rate * sigma ** 2) / (math.sqrt(2) * sigma))
    return math.exp(off) * below + math.exp(on) * (1 - below)


def delay_factor(vth0, mean, sigma, slope_factor, vt, gamma, on, off=0.0, order=1):
    """f_D: E[t_d^order] over its value at zero bias, t_d proportional to exp((Vth - gamma V_BS) / (m vT))."""
    rate = order / (slope_factor * vt)
    return switched_moment(vth0, mean, sigma, rate, -rate * gamma * on, -rate * gamma * off)


def leakage_factor(vth0, mean, sigma, slope_factor, vt, gamma, on, off=0.0):
    """f_E: E[I_leak] over its value at zero bias, I_leak proportional to exp((-Vth + gamma V_BS) / (m vT))."""
    rate = -1 / (slope_factor * vt)
    return switched_moment(vth0, mean, sigma, rate, -rate * gamma * on, -rate * gamma * off)


def delay_moments(zero_bias_mean, vth0, mean, sigma, slope_factor, vt, gamma, on, off=0.0):
    """Mean and standard deviation of the delay (eq. 20 and 22 derived again)."""
    first = delay_factor(vth0, mean, sigma, slope_factor, vt, gamma, on, off, 1)
    second = delay_factor(vth0, mean, sigma, slope_factor, vt, gamma, on, off, 2)
    spread = math.exp((sigma / (slope_factor * vt)) ** 2)
    variance = zero_bias_mean ** 2 * (spread * second - first ** 2)
    return zero_bias_mean * first, math.sqrt(max(variance, 0.0))


# mismatch spread of the sensing thresholds

def mismatch_spread(curves, fit, area, temp=REFERENCE_TEMP):
    """Sample standard deviation of the threshold over mismatch copies, m and I0 held at the typical fit."""
    if len(curves) < 3:
        raise DeviceError("a threshold spread needs three or more copies")
    values = dict(fit.values)
    found = []
    for c in curves:
        w = window(c.vgs, c.current)
        base = log_current({**values, "vth": 0.0, "vth_tc": 0.0}, area, temp, w.of(c.vgs), c.vds)
        shift = np.mean(base - np.log(w.channel(c.current))) * values["m"] * thermal_voltage(temp)
        found.append(shift)
    return float(np.std(found, ddof=1)), found


def smoothed_sensitivity(shift, output, sigma, step=SENSITIVITY_STEP_V):
    """Slope of the mean output over a normal threshold shift about zero, from a sweep of the shift."""
    shift, output = np.asarray(shift, float), np.asarray(output, float)
    if shift.size < 3 or shift.shape != output.shape or not np.all(np.isfinite(output)):
        raise DeviceError("a threshold-shift sweep is empty, ragged or holds a non-finite value")
    if np.any(np.diff(shift) <= 0):
        raise DeviceError("a threshold-shift sweep is not increasing")
    if shift[0] > -(5 * sigma + step) or shift[-1] < 5 * sigma + step:
        raise DeviceError(f"the shift sweep {shift[0]:g} to {shift[-1]:g} V is narrower than five spreads of "
                          f"{sigma:g} V and the step each way")

    return float((smoothed_mean(shift, output, sigma, step) - smoothed_mean(shift, output, sigma, -step)) / (2 * step))


def smoothed_mean(shift, output, sigma, centre=0.0):
    """The output averaged over a normal threshold shift of spread sigma about centre."""
    weight = np.exp(-((np.asarray(shift) - centre) / sigma) ** 2 / 2)
    return float(np.trapezoid(output * weight, shift) / np.trapezoid(weight, shift))


# study

FORCE_ON = "vforce_p pbb_n2 0 0\nvforce_n nbb_n2 vdd 0\n"
FORCE_OFF = "vforce_p pbb_n2 vdd 0\nvforce_n nbb_n2 0 0\n"
NETWORKS = {
    "PBB": {"sensing": "PBB M_A2", "sink": "PBB M_B2", "node": "pbb_n2", "n1": "pbb_n1", "bias": "vbsp",
            "multiplier": "mul_n", "vth0": pbb_vth0, "falling": False, "reference": "PBB M_A1",
            "reference_multiplier": "pbb_mul_a"},
    "NBB": {"sensing": "NBB M_A2", "sink": "NBB M_B2", "node": "nbb_n2", "n1": "nbb_n1", "bias": "vbsn",
            "multiplier": "mul_p", "vth0": nbb_vth0, "falling": True, "reference": "NBB M_A1",
            "reference_multiplier": "nbb_mul_a"},
}
REFERENCE_VDD = 0.40


def shifted_subckts(sizes):
    """The generator with a source in series with PBB M_A2's gate, which moves its threshold by its value."""
    text = generator.subckts(sizes)
    line = "xa2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_hvt"
    if text.count(line) != 1:
        raise DeviceError("PBB M_A2 is not found once in the generator subcircuits")
    return text.replace(line, "vshift a2g n1 0\nxa2 n2 a2g vdd vdd sky130_fd_pr__pfet_01v8_hvt")


@dataclass
class Transition:
    network: str
    temp: float
    supply: float          # VDD at which the typical generator's V_N2 crosses VDD/2
    vth0: float            # eq. 10 (or its NBB counterpart) at that supply
    threshold: float       # the sensing device's fitted threshold at VDS = VDD/2
    sensing: tuple = ()    # M_A2's channel and drain-junction current there
    sink: tuple = ()       # the same for one copy of M_B2
    sink_fit: float = None  # M_B2's channel current from its own fit (eq. 1)
    crossed: bool = True   # False: no crossing in the sweep, and supply is the end where the side is judged
    applied: bool = None   # without a crossing, whether the typical generator applies the bias throughout

    @property
    def error(self):
        """V_th0 less the threshold at a crossing; without one, that difference where eq. 10 takes the wrong side."""
        if self.crossed:
            return self.vth0 - self.threshold
        return 0.0 if (self.threshold >= self.vth0) == self.applied else self.vth0 - self.threshold

    @property
    def sink_fit_error(self):
        return self.sink_fit / self.sink[0] - 1


def split_current(total, floor):
    """Channel and junction parts of a drain current, the junction taken as the sweep's floor at that drain voltage."""
    if not (math.isfinite(total) and math.isfinite(floor)) or total <= 0 or floor <= 0:
        raise DeviceError(f"a drain current of {total:g} A over a floor of {floor:g} A can't be split")
    if floor >= total:
        return 0.0, total
    return total - floor, floor


def reference_level(vdd, temp, slope_factor, gamma, eta, ratio):
    """Eq. 3: the voltage across M_A1 (VDD - V_N1 in the PBB, V_N1 in the NBB) for a width ratio mul_A W_A / W_B.

    eta = 0 gives eq. 3 as printed; otherwise each threshold moves with its own drain voltage."""
    vt = thermal_voltage(temp)
    scale = slope_factor * vt

    def balance(x):
        b1 = (-x + (gamma + eta) * (vdd - x)) / scale + math.log(-math.expm1(-(vdd - x) / vt))
        a1 = math.log(ratio) + (x + eta * x) / scale + math.log(-math.expm1(-x / vt))
        return b1 - a1

    low, high = 1e-6, vdd - 1e-6
    if not balance(low) > 0 > balance(high):
        raise DeviceError(f"eq. 3 has no root between 0 and {vdd:g} V")
    return float(optimize.brentq(balance, low, high, xtol=1e-9))


@dataclass
class GridPoint:
    network: str
    temp: float
    vdd: float
    vth0: float
    threshold: float
    sigma: float
    on: float
    off: float
    typical: float
    predicted: float
    gate_offset: float = None    # NBB: the PBB's V_th0 less its threshold at the same point, which gates it
    gate_sigma: float = None

    @property
    def offset(self):
        return self.vth0 - self.threshold

    @property
    def away(self):
        gated = self.gate_offset is None or abs(self.gate_offset) >= AWAY_SIGMAS * self.gate_sigma
        return bool(abs(self.offset) >= AWAY_SIGMAS * self.sigma and gated)

    @property
    def error(self):
        return self.predicted - self.typical

    @property
    def share(self):
        """The error as a share of the swing between the forced levels."""
        swing = self.on - self.off
        if not swing > 0:
            raise DeviceError(f"{self.network} at {self.temp:g} C, {self.vdd:.2f} V: the forced on level "
                              f"{self.on:.4f} V does not lie above the off level {self.off:.4f} V")
        return self.error / swing

    @property
    def side_miss(self):
        """True when eq. 11 and the typical generator put the point on opposite sides of the transition."""
        middle = (self.on + self.off) / 2
        return bool((self.predicted >= middle) != (self.typical >= middle))


@dataclass
class Sensitivity:
    vdd: float
    temp: float
    sigma: float
    offset: float
    predicted: float
    simulated: float
    mean_predicted: float = None    # eq. 11 at this point
    mean_simulated: float = None    # the typical generator's output averaged over the same spread
    swing: float = None             # on - off

    @property
    def error(self):
        return self.predicted / self.simulated - 1

    @property
    def mean_share(self):
        return (self.mean_predicted - self.mean_simulated) / self.swing


@dataclass
class Result:
    fits: dict                        # device key -> DeviceFit
    spreads: dict = field(default_factory=dict)     # role -> (sigma, thresholds)
    sigmas: dict = field(default_factory=dict)      # network -> combined spread
    transitions: list = field(default_factory=list)
    grid: list = field(default_factory=list)
    sensitivity: Sensitivity = None
    references: list = field(default_factory=list)  # (network, temp, VDD, simulated V_N1, eq. 3, eq. 3 with eta)
    unused: dict = field(default_factory=dict)      # device label -> why no prediction uses it
    missing: list = field(default_factory=list)     # predictions not made, with the reason

    def figures(self):
        """The bench's figures; a prediction that could not be made is absent."""
        found = {f"unseen_{fit.device.key}": 100 * fit.unseen[0] for fit in self.fits.values()}
        for network in NETWORKS:
            errors = [abs(t.error) for t in self.transitions if t.network == network]
            if errors:
                found[f"{network.lower()}_transition_mv"] = 1000 * max(errors)
        for network in NETWORKS:
            points = [p for p in self.grid if p.network == network]
            if points:
                found[f"{network.lower()}_side_misses"] = int(sum(p.side_miss for p in points))
            away = [abs(p.share) for p in points if p.away]
            if away:
                found[f"{network.lower()}_mean_bias_pct"] = 100 * max(away)
        sinks = [abs(t.sink_fit_error) for t in self.transitions if t.temp == REFERENCE_TEMP and t.sink]
        if sinks:
            found["sink_fit_error_pct"] = 100 * max(sinks)
        if self.sensitivity:
            found["sensitivity_error_pct"] = 100 * abs(self.sensitivity.error)
            found["spread_mean_bias_pct"] = 100 * abs(self.sensitivity.mean_share)
        return found


class Study:
    def __init__(self, runner, library, sizes=generator.SIZES, temps=TEMPS, grid_temps=GRID_TEMPS,
                 grid_supplies=GRID_SUPPLIES, build="build", work=None):
        self.runner = runner
        self.library = library
        self.sizes = sizes
        self.temps = tuple(temps)
        self.grid_temps = tuple(grid_temps)
        self.grid_supplies = tuple(grid_supplies)
        self.build = Path(build)
        self.work = Path(work) if work else self.build / "devices"
        self.devices = devices_of(sizes)
        generator.check_temps(self.temps)

    def _read(self, decks):
        plots = self.runner.read(list(decks.values()), "devices")
        return {key: plots[made.digest][0] for key, made in decks.items()}

    def sweeps(self):
        decks = {(device, temp): sweep_deck(device, temp) for device in self.devices for temp in self.temps}
        plots = self._read(decks)
        fits = {}
        self.curves = {}
        for device in self.devices:
            curves = {temp: read_sweep(plots[(device, temp)], device, temp) for temp in self.temps}
            check_abstol([c for found in curves.values() for c in found])
            self.curves[device.key] = curves
            fits[device.key] = fit_device(device, curves)
        return fits

    def simulated_current(self, role, vgs, vds, temp):
        """Drain current of one device from its own sweeps at VBS = 0, interpolated in VGS and in log over VDS."""
        found = sorted((c.vds, c) for c in self.curves[device_for(self.devices, role).key][temp] if c.vbs == 0)
        drains = [v for v, _ in found]
        logs = [np.interp(vgs, c.vgs, np.log(c.current)) for _, c in found]
        floors = [math.log(c.current.min()) for _, c in found]
        return float(np.exp(np.interp(vds, drains, logs))), float(np.exp(np.interp(vds, drains, floors)))

    def fit_of(self, fits, role):
        return fits[device_for(self.devices, role).key]

    def spreads(self, fits, roles):
        decks = {role: sweep_deck(device_for(self.devices, role), REFERENCE_TEMP, ((MISMATCH_DRAIN, 0.0),),
                                  MISMATCH_SECTION, MISMATCH_SEED, MISMATCH_COUNT, f"{role} mismatch")
                 for role in roles}
        plots = self._read(decks)
        found = {}
        for role in roles:
            device = device_for(self.devices, role)
            curves = read_sweep(plots[role], device, REFERENCE_TEMP, ((MISMATCH_DRAIN, 0.0),), MISMATCH_COUNT)
            found[role] = mismatch_spread(curves, self.fit_of(fits, role).fits[(MISMATCH_DRAIN, 0.0)],
                                          device.area)
        return found

    def generator_decks(self, load):
        decks = {}
        for temp in self.temps:
            decks[("transition", temp)] = generator.dc_deck(temp, self.sizes, sweep=TRANSITION_SWEEP,
                                                            label=f"transition {temp:g}C", study="devices")
        for temp in self.grid_temps:
            # metered as the generator study runs it, so that the two share one deck
            decks[("loaded", temp)] = generator.dc_deck(temp, self.sizes, load, study="devices", metered=True)
            decks[("on", temp)] = generator.dc_deck(temp, self.sizes, load, extra=FORCE_ON,
                                                    label=f"forced on {temp:g}C", study="devices")
            decks[("off", temp)] = generator.dc_deck(temp, self.sizes, load, extra=FORCE_OFF,
                                                     label=f"forced off {temp:g}C", study="devices")
        plots = self._read(decks)
        return {key: generator.read_curves(plot, key[1]) for key, plot in plots.items()}

    def transitions(self, fits, curves):
        found = []
        for network, spec in NETWORKS.items():
            sensing, sink = self.fit_of(fits, spec["sensing"]), self.fit_of(fits, spec["sink"])
            for temp in self.temps:
                sweep = curves[("transition", temp)]
                node = getattr(sweep, spec["node"])
                supply = generator.transition(sweep.vdd, node, spec["falling"])
                if supply is None:
                    # no crossing: judge the side at the end of the sweep nearest to one
                    applied = bool((node[0] > sweep.vdd[0] / 2) == spec["falling"])
                    at = float(sweep.vdd[-1] if applied else sweep.vdd[0])
                    vth0 = spec["vth0"](at, sweep.at(at, spec["n1"]), temp, sensing, sink,
                                        getattr(self.sizes, spec["multiplier"]))
                    found.append(Transition(network, temp, at, vth0, sensing.operating(at / 2, temp)[0],
                                            crossed=False, applied=applied))
                    continue
                n1 = sweep.at(supply, spec["n1"])
                vth0 = spec["vth0"](supply, n1, temp, sensing, sink, getattr(self.sizes, spec["multiplier"]))
                drive = self.simulated_current(spec["sensing"], supply - n1 if network == "PBB" else n1,
                                               supply / 2, temp)
                leak = self.simulated_current(spec["sink"], 0.0, supply / 2, temp)
                found.append(Transition(network, temp, supply, vth0, sensing.operating(supply / 2, temp)[0],
                                        split_current(*drive), split_current(*leak),
                                        sink.current(0.0, supply / 2, temp)))
        return found

    def references(self, fits, curves, vdd=REFERENCE_VDD):
        """Eq. 3 as printed and with each threshold at its own drain voltage, beside the simulated V_N1."""
        found = []
        for network, spec in NETWORKS.items():
            fit = self.fit_of(fits, spec["reference"])
            ratio = getattr(self.sizes, spec["reference_multiplier"]) * self.sizes.a1_w / self.sizes.b1_w
            for temp in self.temps:
                simulated = curves[("transition", temp)].at(vdd, spec["n1"])
                slope_factor = fit.operating(min(DRAINS), temp)[1]
                printed, drained = (reference_level(vdd, temp, slope_factor, fit.gamma, eta, ratio)
                                    for eta in (0.0, fit.eta))
                if network == "PBB":
                    printed, drained = vdd - printed, vdd - drained
                found.append((network, temp, vdd, simulated, printed, drained))
        return found

    def grid(self, fits, curves, sigmas):
        """Eq. 11 and 12 at every grid point. The NBB applies its bias only while the PBB applies its own, so its
        share is eq. 12's times eq. 11's at the same point, the two deciding thresholds taken as independent."""
        found, pbb = [], {}
        for network, spec in NETWORKS.items():
            sensing, sink = self.fit_of(fits, spec["sensing"]), self.fit_of(fits, spec["sink"])
            for temp in self.grid_temps:
                n1 = curves[("transition", temp)]
                for vdd in self.grid_supplies:
                    vth0 = spec["vth0"](vdd, n1.at(vdd, spec["n1"]), temp, sensing, sink,
                                        getattr(self.sizes, spec["multiplier"]))
                    threshold = sensing.operating(vdd / 2, temp)[0]
                    on, off = (curves[(state, temp)].at(vdd, spec["bias"]) for state in ("on", "off"))
                    typical = curves[("loaded", temp)].at(vdd, spec["bias"])
                    share = mean_bias(vth0, threshold, sigmas[network], 1.0)
                    gate = {}
                    if network == "PBB":
                        pbb[(temp, vdd)] = (share, vth0 - threshold)
                    else:
                        gate_share, gate_offset = pbb[(temp, vdd)]
                        share *= gate_share
                        gate = dict(gate_offset=gate_offset, gate_sigma=sigmas["PBB"])
                    found.append(GridPoint(network, temp, vdd, vth0, threshold, sigmas[network], on, off, typical,
                                           off + (on - off) * share, **gate))
        return found

    def sensitivity(self, fits, curves, load, sigma, transitions):
        at = next(t for t in transitions if t.network == "PBB" and t.temp == REFERENCE_TEMP)
        vdd = round(at.supply, 4)
        made = generator.dc_deck(REFERENCE_TEMP, self.sizes, load, sweep=(vdd, vdd, 0.01),
                                 label=f"M_A2 shift {vdd:g}V", text=shifted_subckts(self.sizes),
                                 analysis=f"dc v.xpbb.vshift {-SHIFT_SPAN_V:g} {SHIFT_SPAN_V:g} {SHIFT_STEP_V:g}",
                                 vectors=generator.OUTPUTS + ("v(v-sweep)",), study="devices")
        plot = self.runner.read([made], "devices")[made.digest][0]
        shift = np.asarray(plot["v(v-sweep)"].real, float)
        output = vdd - np.asarray(plot["vpb"].real, float)
        simulated = smoothed_sensitivity(shift, output, sigma)
        sensing, sink = self.fit_of(fits, "PBB M_A2"), self.fit_of(fits, "PBB M_B2")
        n1 = curves[("transition", REFERENCE_TEMP)].at(vdd, "pbb_n1")
        vth0 = pbb_vth0(vdd, n1, REFERENCE_TEMP, sensing, sink, self.sizes.mul_n)
        threshold = sensing.operating(vdd / 2, REFERENCE_TEMP)[0]
        on = curves[("on", REFERENCE_TEMP)].at(vdd, "vbsp")
        off = curves[("off", REFERENCE_TEMP)].at(vdd, "vbsp")
        predicted = bias_sensitivity(vth0, threshold, sigma, on, off)
        return Sensitivity(vdd, REFERENCE_TEMP, sigma, vth0 - threshold, predicted, simulated,
                           mean_bias(vth0, threshold, sigma, on, off), smoothed_mean(shift, output, sigma), on - off)

    def run(self):
        fits = self.sweeps()
        result = Result(fits)
        for fit in fits.values():
            if not fit.passes:
                error, temp, bias = fit.unseen
                result.unused[fit.device.label] = (f"{error:.2%} at {temp:g} C, VDS {bias[0]:g} V, VBS {bias[1]:g} V, "
                                                   f"past {UNSEEN_LIMIT:.0%} on unseen temperatures")
        roles = [NETWORKS[n][k] for n in NETWORKS for k in ("sensing", "sink")]
        failing = [r for r in roles if device_for(self.devices, r).label in result.unused]
        if failing:
            result.missing.append("no prediction: " + ", ".join(
                f"{r} ({device_for(self.devices, r).label}) misses its fit" for r in failing))
            return result
        load = generator.adder_load(self.library, self.work / "synth")
        result.spreads = self.spreads(fits, roles)
        for network, spec in NETWORKS.items():
            sensing, sink = self.fit_of(fits, spec["sensing"]), self.fit_of(fits, spec["sink"])
            _, ms, _ = sensing.operating(MISMATCH_DRAIN, REFERENCE_TEMP)
            _, mk, _ = sink.operating(MISMATCH_DRAIN, REFERENCE_TEMP)
            # the sink's copies in parallel average their own mismatch
            copies = getattr(self.sizes, spec["multiplier"])
            result.sigmas[network] = math.hypot(result.spreads[spec["sensing"]][0],
                                                ms / mk * result.spreads[spec["sink"]][0] / math.sqrt(copies))
        curves = self.generator_decks(load)
        result.transitions = self.transitions(fits, curves)
        result.references = self.references(fits, curves)
        result.grid = self.grid(fits, curves, result.sigmas)
        result.sensitivity = self.sensitivity(fits, curves, load, result.sigmas["PBB"], result.transitions)
        return result


# report

_table = generator._table


def _pm(value, error, scale=1.0, digits=4):
    return f"{value * scale:.{digits}g} ± {error * scale:.2g}"


def summary(result):
    data = {"fits": {}, "unused": result.unused, "missing": result.missing, "figures": result.figures(),
            "spreads": {r: {"sigma": s, "thresholds": t} for r, (s, t) in result.spreads.items()},
            "sigmas": result.sigmas,
            "transitions": [dict(vars(t), error=t.error, sink_fit_error=t.sink_fit_error if t.crossed else None)
                            for t in result.transitions],
            "references": [dict(zip(("network", "temp", "vdd", "simulated", "printed", "drain_term"), r))
                           for r in result.references],
            "grid": [dict(vars(p), away=p.away, error=p.error, share=p.share, side_miss=p.side_miss)
                     for p in result.grid],
            "sensitivity": dict(vars(result.sensitivity), error=result.sensitivity.error,
                                mean_share=result.sensitivity.mean_share) if result.sensitivity else None}
    for key, fit in result.fits.items():
        data["fits"][key] = {
            "label": fit.device.label, "roles": list(fit.device.roles), "eta": fit.eta, "eta_error": fit.eta_error,
            "gamma": fit.gamma, "gamma_error": fit.gamma_error, "vth0": fit.vth0, "unseen": list(fit.unseen[:2]),
            "biases": [{"vds": f.vds, "vbs": f.vbs, "values": f.values, "errors": f.errors,
                        "windows": {str(t): w for t, w in f.windows.items()},
                        "worst": {str(t): e for t, e in f.worst.items()}} for f in fit.fits.values()]}
    return data


def report_text(result, command, temps=TEMPS):
    lines = ["# Device fits", "",
             f"Made by `{command}`. Every sweep used the typical (tt) models of the kit at "
             + ", ".join(f"{t:g}" for t in temps) + f" C, each inside {generator.MODEL_TEMPS[0]:g} C to "
             f"{generator.MODEL_TEMPS[1]:g} C, the range of the kit's own hd Liberty corners. The fits saw "
             + ", ".join(f"{t:g}" for t in FIT_TEMPS) + " C only. The curves at "
             + " and ".join(f"{t:g}" for t in UNSEEN_TEMPS) + " C were never given to a fit.", "",
             "## Devices", "",
             f"Eq. 1 is fitted to each drain and body bias of a device jointly over temperature, with I0 at 25 C "
             f"fixed at {UNIT_CURRENT * 1e9:g} nA times W/L. eta and gamma are the drain and body slopes of the "
             f"25 C thresholds. The unseen error is the worst relative error of the current inside the fit window "
             f"at " + " and ".join(f"{t:g}" for t in UNSEEN_TEMPS) + f" C, against a limit of {UNSEEN_LIMIT:.0%}.",
             ""]
    rows = []
    for fit in result.fits.values():
        error, temp, bias = fit.unseen
        ms = [f.values["m"] for f in fit.fits.values() if f.vbs == 0]
        rows.append((fit.device.label, ", ".join(fit.device.roles), f"{min(ms):.3f} to {max(ms):.3f}",
                     _pm(fit.eta, fit.eta_error), _pm(fit.gamma, fit.gamma_error), f"{fit.vth0:.4f}",
                     f"{error:.2%} ({temp:g} C, {bias[0]:g}/{bias[1]:g} V)",
                     "no" if fit.device.label in result.unused else "yes"))
    lines += [_table(("device", "plays", "m at VBS = 0", "eta (V/V)", "gamma (V/V)", "Vth at 0 V, 25 C (V)",
                      "worst unseen error (VDS/VBS)", "used"), rows), ""]
    for label, reason in result.unused.items():
        lines.append(f"{label} is not used for a prediction: {reason}.")
    lines += ["", "## Fits", "",
              "Parameters with their standard errors from lmfit, the window of each temperature (the gate voltages "
              "used by the fit, or judged at the unseen ones), the leakage floor and least swing at 25 C, and the "
              "worst error inside the window at "
              "each temperature.", ""]
    for fit in result.fits.values():
        rows = []
        for f in fit.fits.values():
            v, e = f.values, f.errors
            _, _, floor, swing = f.windows[REFERENCE_TEMP]
            spans = " / ".join(f"{f.windows[t][0]:.3f} to {f.windows[t][1]:.3f}" for t in temps)
            rows.append((f"{f.vds:g}", f"{f.vbs:g}", _pm(v["vth"], e["vth"]), _pm(v["vth_tc"], e["vth_tc"], 1e3, 3),
                         _pm(v["i0_power"], e["i0_power"], 1, 3), _pm(v["m"], e["m"]), spans, f"{floor:.2g}",
                         f"{swing * 1e3:.1f}") + tuple(f"{f.worst[t]:.2%}" for t in temps))
        lines += [f"### {fit.device.label}", "",
                  _table(("VDS (V)", "VBS (V)", "Vth at 25 C (V)", "dVth/dT (mV/K)", "I0 power of T", "m",
                          "window at " + " / ".join(f"{t:g}" for t in temps) + " C (V)", "floor at 25 C (A)",
                          "least swing at 25 C (mV/dec)") + tuple(f"error {t:g} C" for t in temps), rows), ""]
    for line in result.missing:
        lines += [line, ""]
    if result.transitions:
        lines += ["## V_thp0 and V_thn0", "",
                  "Eq. 10 and its NBB counterpart with the simulated V_N1 and each threshold at VDS = VDD/2, at the "
                  "supply where the typical unloaded generator's V_N2 crosses VDD/2 "
                  f"(swept from {TRANSITION_SWEEP[0]:g} to {TRANSITION_SWEEP[1]:g} V in {TRANSITION_SWEEP[2] * 1e3:g} "
                  f"mV steps). The error is V_th0 less the sensing device's own threshold, against a limit of "
                  f"{TRANSITION_LIMIT_V * 1e3:g} mV. Where V_N2 does not cross VDD/2 inside the sweep, V_th0 is "
                  "taken at the end of the sweep nearest a crossing, and its difference counts as the error only "
                  "when it puts the threshold on the other side from the typical generator.", ""]
        rows = [(t.network, f"{t.temp:g}",
                 f"{t.supply:.4f}" if t.crossed else f"none ({'applied' if t.applied else 'withdrawn'} at {t.supply:.2f})",
                 f"{t.vth0:.4f}", f"{t.threshold:.4f}", f"{t.error * 1e3:+.2f}") for t in result.transitions]
        lines += [_table(("network", "temp (C)", "transition (V)", "V_th0 (V)", "threshold (V)", "error (mV)"),
                         rows), "",
                  "The currents at each transition are read from each device's own sweeps at its operating point "
                  "(VDS = VDD/2, M_B2 at VGS = 0). The junction current is the sweep's least current at that drain "
                  "voltage, where the gate holds the channel off, and the channel current is the rest. M_B2's "
                  "channel current from its own fit (eq. 1) stands beside the simulated one.", ""]
        rows = [(t.network, f"{t.temp:g}", f"{t.sensing[0] * 1e15:.3g}", f"{t.sensing[1] * 1e15:.3g}",
                 f"{t.sink[0] * 1e15:.3g}", f"{t.sink[1] * 1e15:.3g}",
                 f"{min(t.sensing[0] / t.sensing[1], t.sink[0] / t.sink[1]):.3g}",
                 f"{t.sink_fit * 1e15:.3g} ({t.sink_fit_error:+.1%})") for t in result.transitions if t.crossed]
        lines += [_table(("network", "temp (C)", "M_A2 channel (fA)", "M_A2 junction (fA)",
                          "M_B2 channel, one copy (fA)", "M_B2 junction (fA)", "least channel / junction",
                          "M_B2 channel from its fit (fA)"), rows), ""]
    if result.references:
        lines += ["## Reference level", "",
                  f"V_N1 at {REFERENCE_VDD:.2f} V from the typical unloaded sweep, beside eq. 3 solved with the "
                  "M_A1 and M_B1 device's own fit (m at the least drain voltage, gamma), as printed and with each "
                  "threshold moved by eta times its own drain voltage.", ""]
        rows = [(n, f"{t:g}", f"{sim:.4f}", f"{printed:.4f}", f"{drained:.4f}")
                for n, t, _, sim, printed, drained in result.references]
        lines += [_table(("network", "temp (C)", "simulated V_N1 (V)", "eq. 3 (V)", "eq. 3 with eta (V)"), rows),
                  ""]
    if result.spreads:
        lines += ["## Threshold spread", "",
                  f"Mismatch of each sensing device, {MISMATCH_COUNT} copies in one deck of the kit's "
                  f"{MISMATCH_SECTION} section (seed {MISMATCH_SEED}) at 25 C and VDS = {MISMATCH_DRAIN:g} V, each "
                  "copy's threshold fitted with m and I0 of the typical fit. The process spread comes with the "
                  "Monte Carlo of the next step.", ""]
        rows = [(role, f"{sigma * 1e3:.2f}") for role, (sigma, _) in result.spreads.items()]
        lines += [_table(("device", "sigma (mV)"), rows), "",
                  "Combined spread of each network (the sink's threshold weighted by m_A2/m_B2 and averaged over "
                  "its copies): "
                  + ", ".join(f"{n} {s * 1e3:.2f} mV" for n, s in result.sigmas.items()) + ".", ""]
    if result.grid:
        lines += ["## Mean bias", "",
                  "Eq. 11 and 12 with the on and off levels of the loaded generator, its second stage forced. At "
                  "every grid point the side of V_th0 that eq. 11 gives is compared with the side of the typical "
                  "loaded output (above or below the middle of on and off). Where the threshold lies at least "
                  f"{AWAY_SIGMAS:g} spreads from V_th0, the error is also judged as a share of (on - off), against "
                  f"a limit of {MEAN_BIAS_SHARE:.0%}. The spread does not matter there, so the typical generator "
                  "stands for the mean. The NBB's buffer 1 passes its decision only while the PBB applies its bias, "
                  "so the NBB's share is eq. 12's times eq. 11's at the same point, the two deciding thresholds taken "
                  "as independent, and an NBB point is judged as a share only where both thresholds lie that far "
                  "from V_th0.", ""]
        rows = [(p.network, f"{p.temp:g}", f"{p.vdd:.2f}", f"{p.offset * 1e3:+.1f}", f"{p.on:.3f}", f"{p.off:.3f}",
                 f"{p.predicted:.3f}", f"{p.typical:.3f}", "miss" if p.side_miss else "same",
                 f"{p.share:+.2%}" if p.away else "near the transition") for p in result.grid]
        lines += [_table(("network", "temp (C)", "VDD (V)", "V_th0 - Vth (mV)", "on (V)", "off (V)",
                          "predicted (V)", "typical (V)", "side", "error / (on - off)"), rows), ""]
    if result.sensitivity:
        s = result.sensitivity
        lines += ["## Sensitivity", "",
                  f"At {s.vdd:.4f} V and {s.temp:g} C, the derivative of eq. 11 is {s.predicted:.3g} V/V. The typical "
                  f"loaded generator with a source in series with M_A2's gate, swept from {-SHIFT_SPAN_V:g} to "
                  f"{SHIFT_SPAN_V:g} V, averaged over a normal shift of {s.sigma * 1e3:.2f} mV and differenced "
                  f"{SENSITIVITY_STEP_V * 1e3:g} mV each way, gives {s.simulated:.3g} V/V ({s.error:+.1%}, limit "
                  f"{SENSITIVITY_LIMIT:.0%}).", "",
                  f"The spread matters at this point, so the mean bias is judged here against the same average: "
                  f"eq. 11 gives {s.mean_predicted:.4f} V and the averaged generator {s.mean_simulated:.4f} V, "
                  f"{s.mean_share:+.2%} of (on - off) against a limit of {MEAN_BIAS_SHARE:.0%}.", ""]
    lines += ["## Figures", "", _table(("figure", "value"), [(k, f"{v:.4g}") for k, v in result.figures().items()]),
              ""]
    return "\n".join(lines)


def write(result, build, command):
    folder = Path(build) / "report"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "devices.json").write_text(json.dumps(summary(result), indent=1) + "\n")
    path = folder / "devices.md"
    path.write_text(report_text(result, command))
    return path
