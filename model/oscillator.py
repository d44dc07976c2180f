"""Steady state of the ring and the output chain, from the parameters of the block runs."""
import math

import numpy as np
from scipy import optimize

from . import calibration, core, mismatch
from .blocks import complex_list

LOAD_OHMS = 50.0
UNITS = 6                   # npn13G2 units in a stage
TARGET_V = 0.400            # nominal swing target 2 VREF / 3
REJECTION_DRAWS = 10000
REJECTION_POINTS = 128

# comparator offset from the kit's Pelgrom figures in sg13g2_moslv_mismatch.lib: delvto sigma
# 2.2 mV um (sg13g2_lv_pmos_delvto_mm) and 3.9 mV um (sg13g2_lv_nmos_delvto_mm) over sqrt(W L m)
PMOS_AVT = 2.2e-3
NMOS_AVT = 3.9e-3
INPUT_PAIR_AREA_UM2 = 8 * 4 * 0.5   # eight 4/0.5 um units a side
LATCH_PAIR_AREA_UM2 = 2 * 0.6       # one 2/0.6 um device a side
LATCH_SHARE = 0.2                   # a 10 mV shift of a latch device moves the trip by about 2 mV


def dbm(peak_volts, resistance=LOAD_OHMS):
    return 10 * math.log10(abs(peak_volts) ** 2 / (2 * resistance) / 1e-3)


def fit_junction(vbe, collector, center):
    """n U_T and R of one unit from its I-V: v = n U_T ln i + R i + c, over center / 20 to 2.5 center."""
    vbe, collector = np.asarray(vbe, float), np.asarray(collector, float)
    inside = (collector > center / 20) & (collector < 2.5 * center)
    if np.count_nonzero(inside) < 5:
        raise ValueError("too few points of the unit's I-V around its current")
    basis = np.column_stack([np.log(collector[inside]), collector[inside], np.ones(np.count_nonzero(inside))])
    (slope, resistance, _), *_ = np.linalg.lstsq(basis, vbe[inside], rcond=None)
    if slope <= 0 or resistance < 0:
        raise ValueError(f"the unit's I-V gives n U_T = {slope:.4g} V and R = {resistance:.4g} ohm")
    return float(slope), float(resistance)


def crossing(freq, loop):
    """f0 where the loop's phase falls through zero with the largest gain, and |T| there."""
    phase = np.angle(loop)
    best = None
    for i in np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0) & (np.abs(np.diff(phase)) < np.pi))[0]:
        f = freq[i] + (freq[i + 1] - freq[i]) * phase[i] / (phase[i] - phase[i + 1])
        gain = float(np.interp(f, freq, np.abs(loop)))
        if best is None or gain > best[1]:
            best = (float(f), gain)
    if best is None:
        raise ValueError("the ring-mode loop phase never falls through zero")
    return best


def at(freq, values, f):
    values = np.asarray(values, complex)
    return complex(np.interp(f, freq, values.real), np.interp(f, freq, values.imag))


class Ring:
    """Ring-mode loop gain, collector network and coupling against code, and the tail against code."""

    def __init__(self, data, operating=None):
        operating = operating or data
        self.codes = np.array(operating["codes"])
        self.tail = np.array(operating["tail_a"])
        self.freq = np.array(data["ring_freq_hz"])
        self.ring_codes = np.array(data["ring_codes"])
        rows = []
        for loop, tank, coupling in zip(data["ring_loop"], data["ring_tank"], data["ring_coupling"]):
            loop, tank, coupling = (complex_list(x) for x in (loop, tank, coupling))
            f0, gain = crossing(self.freq, loop)
            rows.append((f0, gain, abs(at(self.freq, coupling, f0)), abs(at(self.freq, tank, f0))))
        self.rows = np.array(rows)

    def _interpolate(self, column, code):
        return float(np.interp(code, self.ring_codes, self.rows[:, column]))

    def frequency(self, code):
        return self._interpolate(0, code)

    def loop_gain(self, code):
        return self._interpolate(1, code)

    def coupling(self, code):
        """|V(B, next) / V(C)| at f0."""
        return self._interpolate(2, code)

    def tail_current(self, code):
        return float(np.interp(code, self.codes, self.tail))

    def phase_slope(self, code, data):
        """f0 d(arg T)/df at f0 of the nearest ring code, radians."""
        index = int(np.argmin(np.abs(self.ring_codes - code)))
        loop = complex_list(data["ring_loop"][index])
        phase = np.unwrap(np.angle(loop))
        f0 = self.rows[index, 0]
        return float(f0 * np.interp(f0, self.freq, np.gradient(phase, self.freq)))


def base_amplitude(stage, tail, loop_gain):
    """V_b at which G_m1(V_b) / g_m = 1 / |T(f0)|: the large-signal loop gain is one."""
    if loop_gain <= 1:
        raise ValueError(f"ring-mode loop gain {loop_gain:.3g} at f0, so the ring does not start")
    excess = lambda amplitude: core.large_signal_ratio(stage, amplitude, tail) * loop_gain - 1
    if excess(2.0) > 0:
        raise ValueError("no amplitude below 2 V meets the loop condition")
    return optimize.brentq(excess, 1e-3, 2.0, xtol=1e-7)


class Model:
    """The oscillator at one corner."""

    def __init__(self, data):
        self.data = data
        self.ring = Ring(data)
        unit_slope, unit_resistance = fit_junction(data["unit_vbe_v"], data["unit_collector_a"],
                                                   data["unit_current_a"])
        self.stage = core.Stage(unit_slope, unit_resistance / UNITS)
        self.unit_resistance = unit_resistance
        self.combiner_freq = np.array(data["combiner_freq_hz"])
        self.load = complex_list(data["combiner_load"])
        self.transfer = complex_list(data["output_transfer"])
        swing = np.array(data["detector_swing_v"])
        difference = np.array(data["detector_difference_v"])
        order = np.argsort(swing)
        swing, difference = swing[order], difference[order]
        self.detector_slope = float((difference[-1] - difference[0]) / (swing[-1] - swing[0]))
        if self.detector_slope <= 0:
            raise ValueError("DET - REP does not rise with the swing")
        self.trip = float(swing[0] - difference[0] / self.detector_slope)

    # RING

    def drive(self, code):
        return base_amplitude(self.stage, self.ring.tail_current(code), self.ring.loop_gain(code))

    def swing(self, code):
        """Collector amplitude: V_b through the coupling back to the collector."""
        return self.drive(code) / self.ring.coupling(code)

    # OUTPUT

    def output(self, code, orders=(1, 3), weights=None, phases=None, points=core.POINTS):
        """Norton current at X, the emitters' conductance and the load at X, the buffer and match into 50 ohm."""
        tail = self.ring.tail_current(code)
        f0 = self.ring.frequency(code)
        currents, conductance = core.short_circuit(self.stage, self.drive(code), tail, orders, weights, phases,
                                                   points)
        voltages = {}
        for order in orders:
            load = at(self.combiner_freq, self.load, order * f0)
            node = 1 / (conductance + 1 / load)
            voltages[order] = currents[order] * node * at(self.combiner_freq, self.transfer, order * f0)
        return voltages

    def harmonics(self, code):
        third = self.output(code, orders=(3,))[3]
        return {"p3_dbm": dbm(third), "f3_ghz": 3 * self.ring.frequency(code) / 1e9}

    # MISMATCH

    def phase_per_area(self, code):
        """Phase shift of a stage's collector network per unit of relative area: half the loop's f0 dT/df
        phase slope times the share of the tank capacitance that the stage's six units hold."""
        freq = np.array(self.data["unit_freq_hz"])
        y22 = complex_list(self.data["unit_y22"])
        f0 = self.ring.frequency(code)
        omega = 2 * math.pi * f0
        unit_capacitance = at(freq, y22, f0).imag / omega
        share = UNITS * unit_capacitance * omega ** 2 * self.data["tank_inductance_h"]
        return 0.5 * abs(self.ring.phase_slope(code, self.data)) * share

    def rejection(self, code, draws=REJECTION_DRAWS, seed=1):
        """P3 - P1 at the load over area draws of the six units of each stage."""
        rng = np.random.default_rng(seed)
        areas = mismatch.stage_areas(rng, draws)
        weights, phases = mismatch.stage_errors(areas, self.phase_per_area(code))
        voltages = self.output(code, (1, 3), weights, phases, REJECTION_POINTS)
        values = 20 * np.log10(np.abs(voltages[3]) / np.abs(voltages[1]))
        return values, mismatch.summary(values)

    # CALIBRATION

    def swing_curve(self):
        return {code: self.swing(code) for code in range(32)}

    def search(self, offset=0.0, curve=None):
        curve = curve or self.swing_curve()
        code, tried, cycles = calibration.search(curve.__getitem__, self.trip, self.detector_slope, offset)
        return {"code": code, "tried": tried, "cycles": cycles,
                "swing_error_pct": abs(curve[code] - TARGET_V) / TARGET_V * 100}

    def comparator_sigma(self):
        return calibration.comparator_sigma(PMOS_AVT, INPUT_PAIR_AREA_UM2, NMOS_AVT, LATCH_PAIR_AREA_UM2,
                                            LATCH_SHARE)


def evaluate(data, rejection=True):
    """The bench's figures: the calibrated code at this corner, and the model at that code."""
    model = Model(data)
    found = model.search()
    code = found["code"]
    figures = {"code": code, "cal_cycles": found["cycles"], "swing_error_pct": found["swing_error_pct"]}
    figures.update(model.harmonics(code))
    voltages = model.output(code, orders=(3,))
    figures.update({
        "swing_mv": model.swing(code) * 1e3,
        "drive_mv": model.drive(code) * 1e3,
        "tail_ma": model.ring.tail_current(code) * 1e3,
        "loop_gain": model.ring.loop_gain(code),
        "unit_resistance_ohm": model.unit_resistance,
        "slope_mv": model.stage.slope * 1e3,
        "detector_trip_mv": model.trip * 1e3,
        "swing_reset_mv": model.swing(calibration.RESET_CODE) * 1e3,
        "x3_mv": abs(voltages[3] / at(model.combiner_freq, model.transfer, 3 * model.ring.frequency(code))) * 1e3,
    })
    if rejection:
        values, summary = model.rejection(code)
        figures["rejection_1pct_db"] = summary["p1_db"]
        figures["rejection_median_db"] = summary["median_db"]
        # P1 of the median draw, since the matched ring has none
        figures["p1_dbm"] = figures["p3_dbm"] - summary["median_db"]
    return figures
