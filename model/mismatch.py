"""Fundamental leakage at X from unequal stages, and its distribution over npn13G2 area mismatch."""
import numpy as np


# npn13G2 area mismatch, qarea = agauss(1, 0.1, 1) per device in the kit's sg13g2_hbt_mod_mismatch.lib
# (subcircuit npn13G2), so each Nx = 1 unit draws its own area with a sigma of 10 %
AREA_SIGMA = 0.10
UNITS = 6


def stage_areas(rng, draws, units=UNITS, sigma=AREA_SIGMA):
    """Relative area of each stage, the mean of its own units' draws, shape (draws, 3)."""
    return rng.normal(1.0, sigma, size=(draws, 3, units)).mean(axis=2)


def stage_errors(areas, phase_per_area):
    """Current weight and base phase error of each stage from the stage areas.

    A stage's area scales its current at a given drive, so its share of the tail moves with it. Its capacitance
    moves the phase of its own collector network, and the ring carries the shift to every later base. The ring
    phase closes at 360 degrees, so the mean shift goes into the frequency and only the rest reaches the bases.
    """
    areas = np.atleast_2d(areas)
    weights = areas / areas.mean(axis=1, keepdims=True)
    shift = phase_per_area * (areas - 1.0)
    shift = shift - shift.mean(axis=1, keepdims=True)
    phases = np.concatenate([np.zeros((areas.shape[0], 1)), np.cumsum(shift[:, :2], axis=1)], axis=1)
    return weights, phases


def summary(rejection):
    return {
        "draws": int(len(rejection)),
        "median_db": float(np.median(rejection)),
        "p1_db": float(np.percentile(rejection, 1)),
        "yield_15db": float(np.mean(rejection >= 15)),
        "yield_25db": float(np.mean(rejection >= 25)),
    }
