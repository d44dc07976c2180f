"""Calibration search: detector trip, swing against code, comparator offset and the SAR of gt_cal."""
import numpy as np

RESET_CODE = 16
BITS = 5
SYNC_CYCLES = 2  # two-flop enable synchroniser ahead of the first decision


def sar_search(compare, reset_code=RESET_CODE, bits=BITS):
    """The search of gt_cal, one decision a clock edge.

    compare(code) is the comparator output with that code applied, 1 while the swing is above target.
    Returns the final code, the codes decided at, and the clock edges from enable to the edge that raises done.
    """
    code = reset_code
    trial = 1 << (bits - 1)
    tried = []
    done = False
    cycles = SYNC_CYCLES
    while not done:
        cmp = compare(code)
        tried.append(code)
        code = ((code & ~trial) if cmp else code) | (trial >> 1)
        done = bool(trial & 1)
        trial >>= 1
        cycles += 1
    return code, tried, cycles


def detector_difference(swing, trip, slope):
    """DET - REP at a mean collector amplitude, linear about the trip."""
    return slope * (np.asarray(swing, float) - trip)


def comparator_sigma(pmos_avt, pmos_area_um2, nmos_avt, nmos_area_um2, latch_share):
    """Input-referred offset sigma of the StrongARM from its input pair and its NMOS latch pair (Pelgrom)."""
    pair = np.sqrt(2) * pmos_avt / np.sqrt(pmos_area_um2)
    latch = latch_share * np.sqrt(2) * nmos_avt / np.sqrt(nmos_area_um2)
    return float(np.hypot(pair, latch))


def search(swing_of_code, trip, slope, offset=0.0):
    """The SAR against a swing curve, with the comparator trip moved by its input offset (volts at DET - REP)."""
    def compare(code):
        return int(detector_difference(swing_of_code(code), trip, slope) > offset)
    return sar_search(compare)
