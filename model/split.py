"""Bitline split at sense enable.

A read word line rises as its edge from the timing deck, V_wl(t) through the measured levels. Each
bitline falls as C(V) dV/dt = -I(V, V_wl(t)): the read bitline through one cell, the replica
bitline through its sixteen cells. Both start where the timing deck finds them as the word line
starts to rise, a little above the rail, because the precharge gates couple them up as they turn
off. The detector fires when the replica bitline crosses V_trip, and sense enable reaches the
amplifiers t_d later, so the split has two terms:

    split_detector = V_blb(t_cross) - V_bl(t_cross)
    split          = V_blb(t_sense) - V_bl(t_sense),   t_sense = t_cross + t_d

The line that stays high, V_blb, carries no cell current. It moves by tens of mV all the same: the
word line couples it up, the amplifier's latch pair passes a little of its charge to the falling
line before sae, and the sae edge couples it up through the amplifier. The model takes its level
at each of those instants from the timing deck, where the column reads in place.

With constant currents and capacitances the first term is the familiar
(VDD - V_trip) * C_rbl / (k * C_bl) * I_cell / I_replica_cell, and the second I_cell * t_d / C_bl."""

import math
from dataclasses import dataclass, replace
from functools import cached_property

import numpy as np


@dataclass
class Edge:
    """A word line's rising edge: the times (ascending) at which it passes the given shares of
    the supply, straight between them and continued to 0 and to the full supply with the slopes
    of its first and last segments."""
    times: np.ndarray
    levels: np.ndarray

    @cached_property
    def _points(self):
        # taken once, because the discharge integration asks for the voltage at every step
        start = self.times[0] - self.levels[0] * (self.times[1] - self.times[0]) / (self.levels[1] - self.levels[0])
        end = self.times[-1] + (1 - self.levels[-1]) * (self.times[-1] - self.times[-2]) / (self.levels[-1] - self.levels[-2])
        return np.concatenate(([start], self.times, [end])), np.concatenate(([0.0], self.levels, [1.0]))

    def voltage(self, time, vdd):
        times, levels = self._points
        return vdd * float(np.interp(time, times, levels))

    @property
    def start(self):
        return self._points[0][0]

    @property
    def t50(self):
        return float(np.interp(0.5, self.levels, self.times))

    @property
    def rise(self):
        """20 to 80% time over 0.6, the time of a straight edge over the full swing."""
        return float(np.interp(0.8, self.levels, self.times) - np.interp(0.2, self.levels, self.times)) / 0.6


@dataclass
class Table:
    """Current of a bitline against its own voltage (ascending) and the word line voltage
    (ascending), amps[i_wl, i_bl], drawn from the bitline."""
    bitline: np.ndarray
    word_line: np.ndarray
    amps: np.ndarray

    def __call__(self, v_bitline, v_word_line):
        x = np.clip(v_bitline, self.bitline[0], self.bitline[-1])
        y = np.clip(v_word_line, self.word_line[0], self.word_line[-1])
        i = min(max(np.searchsorted(self.bitline, x) - 1, 0), len(self.bitline) - 2)
        j = min(max(np.searchsorted(self.word_line, y) - 1, 0), len(self.word_line) - 2)
        fx = (x - self.bitline[i]) / (self.bitline[i + 1] - self.bitline[i])
        fy = (y - self.word_line[j]) / (self.word_line[j + 1] - self.word_line[j])
        low = self.amps[j, i] * (1 - fx) + self.amps[j, i + 1] * fx
        high = self.amps[j + 1, i] * (1 - fx) + self.amps[j + 1, i + 1] * fx
        return low * (1 - fy) + high * fy

    def scaled(self, factor):
        return Table(self.bitline, self.word_line, self.amps * factor)


@dataclass
class Capacitance:
    """Capacitance of a bitline against its voltage (ascending)."""
    volts: np.ndarray
    farads: np.ndarray

    def __call__(self, volts):
        return float(np.interp(volts, self.volts, self.farads))


@dataclass
class ReadPath:
    """Everything the split depends on at one supply of one corner."""
    vdd: float
    cell: Table             # read current through the cell's access device
    replica: Table          # discharge current of the replica (its k cells)
    c_bitline: Capacitance
    c_replica: Capacitance
    trip: float             # detector threshold, V
    word_line: Edge         # wl15 at column 15
    replica_word_line: Edge
    t_d: float              # replica bitline at V_trip to sae at half supply, s
    start: float            # read bitline as the word line starts to rise, V
    replica_start: float    # replica bitline as the replica word line starts to rise, V
    high_cross: float       # the bitline that stays high, at the replica's crossing, V
    high_done: float        # the same when done reaches half supply, V
    high_sense: float       # the same when sae reaches half supply, V


@dataclass
class Split:
    split: float
    split_detector: float   # when the replica bitline crosses V_trip
    split_done: float       # when done reaches half supply, the detector's own delay later
    t_cross: float
    t_sense: float


STEPS_PER_RISE = 40
MAX_STEPS = 200000


def discharge(vdd, capacitance, current, ramp, start, step, stop_when, level=None):
    """Integrates C(V) dV/dt = -I(V, V_wl(t)) from `level` (VDD unless given) at `start` (Heun's
    method) until stop_when(t, V) holds. Returns the times and voltages."""
    volt = vdd if level is None else level
    time = start
    times, volts = [time], [volt]
    for _ in range(MAX_STEPS):
        slope = -current(volt, ramp.voltage(time, vdd)) / capacitance(volt)
        guess = volt + step * slope
        slope2 = -current(guess, ramp.voltage(time + step, vdd)) / capacitance(guess)
        volt += step * (slope + slope2) / 2
        time += step
        times.append(time)
        volts.append(volt)
        if stop_when(time, volt):
            return np.array(times), np.array(volts)
    raise ValueError("bitline discharge did not end within the step limit")


def read_split(path, cell=None, detector_delay=0.0):
    """Split at sense enable for one read, with the cell table given (one side of the cell)."""
    cell = cell or path.cell
    step = min(path.word_line.rise, path.replica_word_line.rise) / STEPS_PER_RISE
    start = min(path.word_line.start, path.replica_word_line.start)

    replica_times, replica_volts = discharge(path.vdd, path.c_replica, path.replica, path.replica_word_line,
                                             start, step, lambda time, volt: volt <= path.trip, path.replica_start)
    # crossing time by interpolation on the last step
    t_cross = float(np.interp(path.trip, replica_volts[-2:][::-1], replica_times[-2:][::-1]))
    t_sense = t_cross + path.t_d
    bitline_times, bitline_volts = discharge(path.vdd, path.c_bitline, cell, path.word_line, start, step,
                                             lambda time, volt: time >= t_sense, path.start)

    def low(time):
        return float(np.interp(time, bitline_times, bitline_volts))

    return Split(path.high_sense - low(t_sense), path.high_cross - low(t_cross),
                 path.high_done - low(t_cross + detector_delay), t_cross, t_sense)


def constant_current_split(vdd, trip, c_replica, c_bitline, k, i_cell, i_replica_cell, t_d):
    """The two terms with constant currents and capacitances and step word lines at the same time."""
    detector = (vdd - trip) * c_replica / (k * c_bitline) * i_cell / i_replica_cell
    return detector, detector + i_cell * t_d / c_bitline


@dataclass
class Spread:
    """Sensitivities of the split to each mismatch term, and its sigma."""
    to_cell: float          # V per unit relative change of the cell current
    to_replica: float       # V per unit relative change of the replica current
    to_trip: float          # V per V of detector threshold
    sigma: float


def spread(path, cell, sigma_cell, sigma_replica, sigma_trip, delta=0.02):
    """Linear propagation of the mismatch sigmas through read_split, by central differences."""
    def split_with(cell_factor=1.0, replica_factor=1.0, trip_shift=0.0):
        shifted = replace(path, replica=path.replica.scaled(replica_factor), trip=path.trip + trip_shift)
        return read_split(shifted, cell.scaled(cell_factor)).split

    to_cell = (split_with(cell_factor=1 + delta) - split_with(cell_factor=1 - delta)) / (2 * delta)
    to_replica = (split_with(replica_factor=1 + delta) - split_with(replica_factor=1 - delta)) / (2 * delta)
    to_trip = (split_with(trip_shift=delta * path.vdd) - split_with(trip_shift=-delta * path.vdd)) / (2 * delta * path.vdd)
    sigma = math.sqrt((to_cell * sigma_cell) ** 2 + (to_replica * sigma_replica) ** 2 + (to_trip * sigma_trip) ** 2)
    return Spread(to_cell, to_replica, to_trip, sigma)
