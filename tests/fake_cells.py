import re

import numpy as np

from ridgebias import corners
from ridgebias.run import RunError

LOAD = re.compile(r"alter @cload(\d+)\[capacitance\] = (\S+)")
FLOOR_PULSE = re.compile(r"alter @vin(\d+)\[pulse\] = \[ (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) \]")
SELF_LOAD = 1e-15


def time_points(line):
    """Time points of a tran line at its largest step, as ngspice gives them where nothing shortens the step."""
    step, stop = (float(word) for word in line.split()[1:3])
    return np.linspace(0.0, stop, int(round(stop / step)) + 1)


class Plot(dict):
    def __getitem__(self, name):
        return dict.__getitem__(self, name.lower())

    def __contains__(self, name):
        return dict.__contains__(self, name.lower())


class FakeRunner:
    """Plots of inverting one-input cells with delay and slew linear in input slew and load.

    high: the DC share of VDD that the output holds when high, by cell. fail: a word in a deck's name that
    makes that deck fail. drive: output current at half supply, so that the study's windows fit the edges.
    drop: the share of the swing by which a cell's rising output of a table stops short of its DC level. slow: the
    factor by which a cell's table edges are slower than its drive tells, below 1 where they are faster. Time
    points fall at each transient's largest step. short: a word in a deck's name, and how many of the decks that
    bear it stop a few zeptoseconds short of a transient's end."""

    def __init__(self, high=None, fail=None, drive=1e-6, drop=None, slow=None, short=None):
        self.high = high or {}
        self.short = dict(short or {})
        self.drop = drop or {}
        self.slow = slow or {}
        self.fail = fail
        self.drive = drive
        self.names = []

    def _corner(self, deck):
        name = deck.name.split()[-1]
        if name.endswith("_fbb"):
            return corners.parse(name, vpb=0.0, vnb=0.0)
        return corners.parse(name)

    def _states(self, deck, corner):
        cell = deck.name.split()[1]
        plots = []
        for value in re.findall(r"alter v_a dc = (\S+)", deck.text):
            high = float(value) < corner.vdd / 2
            level = self.high.get((cell, corner.name), self.high.get(cell, 1.0)) * corner.vdd if high else 0.0
            plots.append(Plot({"y_dut": np.array([level]), "i(vpwr_dut)": np.array([-1e-12]),
                               "i(vgnd_dut)": np.array([1e-12]), "i(vpb_dut)": np.array([0.0]),
                               "i(vnb_dut)": np.array([0.0]), "i(vforce_y)": np.array([self.drive])}))
        return plots

    def _floor(self, deck, corner):
        cell = deck.name.split()[1]
        plots, pulses = [], {}
        for line in deck.text.splitlines():
            if FLOOR_PULSE.match(line):
                index, *values = FLOOR_PULSE.match(line).groups()
                pulses[index] = [float(v) for v in values]
            elif line.startswith("tran "):
                t = time_points(line)
                plot = Plot({"time": t})
                for index, (low, high, start, ramp, *_) in pulses.items():
                    plot[f"s{index}_a"], plot[f"s{index}_y"] = self._edge(t, low, high, start, ramp, 0.5e-15,
                                                                          self.high.get(cell, 1.0))
                plots.append(plot)
        return plots

    def _edge(self, t, low, high, start, ramp, load, level, short=0.0, slow=1.0):
        """One input edge from rest and the inverted output, its 50% crossing delayed from the input's."""
        slew_in = 0.6 * ramp
        tau = slow * (load + SELF_LOAD) * abs(high - low) / self.drive
        delay, slew = 0.7 * tau + 0.05 * slew_in, 0.6 * tau + 0.1 * slew_in
        vin = np.interp(t, [start, start + ramp], [low, high])
        length = slew / 0.6
        at = start + ramp / 2 + delay - length / 2
        top = level * max(low, high)
        before, after = (top, 0.0) if high > low else (0.0, top * (1 - short))
        return vin, np.interp(t, [at, at + length], [before, after])

    def _arc(self, deck, corner):
        """Every copy of an arc deck (s0_, s1_, ...) as the same one-input cell."""
        cell = deck.name.split()[1]
        plots, loads, pulses = [], {}, {}
        for line in deck.text.splitlines():
            if LOAD.match(line):
                index, value = LOAD.match(line).groups()
                loads[index] = float(value)
            elif FLOOR_PULSE.match(line):
                index, *values = FLOOR_PULSE.match(line).groups()
                pulses[index] = [float(v) for v in values]
            elif line.startswith("tran "):
                t = time_points(line)
                plot = Plot({"time": t})
                for index, (low, high, start, ramp, *_) in pulses.items():
                    vin, vout = self._edge(t, low, high, start, ramp, loads[index], self.high.get(cell, 1.0),
                                           self.drop.get(cell, 0.0), self.slow.get(cell, 1.0))
                    plot.update({f"s{index}_a": vin, f"s{index}_y": vout, f"i(vpwr{index})": np.full_like(t, -1e-12),
                                 f"i(vin{index})": np.gradient(vin, t) * -1e-15})
                plots.append(plot)
        return plots

    def read(self, decks, study=None, keep_going=False):
        found = {}
        for deck in decks:
            self.names.append(deck.name)
            corner = self._corner(deck)
            if self.fail and self.fail in deck.name:
                error = RunError(f"deck {deck.digest[:12]} (log none): ngspice error: singular matrix")
                if not keep_going:
                    raise error
                found[deck.digest] = error
                continue
            word = next((w for w, left in self.short.items() if left and w in deck.name), None)
            if word:
                self.short[word] -= 1
                found[deck.digest] = RunError(f"deck {deck.digest[:12]} (log none): ngspice exited 1: doAnalyses: "
                                              f"TRAN:  Timestep too small; time = 4.32004e-07, timestep = 6.337e-22: "
                                              f'trouble with node "v2_b2#branch"')
                continue
            kind = deck.name.split()[0]
            if kind == "states":
                found[deck.digest] = self._states(deck, corner)
            elif kind == "floor":
                found[deck.digest] = self._floor(deck, corner)
            else:
                found[deck.digest] = self._arc(deck, corner)
        return found
