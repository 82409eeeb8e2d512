"""Unit mismatch and the DC current into X."""

import math

import numpy as np

# Threshold matching of the kit's models, V um (sw_mm_vth0 of each device)
MATCHING = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}


def threshold_sigma(device, w, l):
    """Threshold sigma of one device in V, with the kit's size terms of delvto."""
    size_terms = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return MATCHING[device] / math.sqrt(w * l) * size_terms


def current_sigma(device, w, l, gm_id):
    """Relative sigma of a unit's drain current."""
    return gm_id * threshold_sigma(device, w, l)


def dc_sigma(unit_ua, k, sigma_n, sigma_p):
    """1-sigma DC current into X in uA: I_u * sqrt(K(K+1)) * sqrt(sigma_n^2 + sigma_p^2)."""
    return unit_ua * math.sqrt(k * (k + 1)) * math.hypot(sigma_n, sigma_p)


def dc_draws(unit_ua, k, sigma_n, sigma_p, samples, seed):
    """DC current into X in uA for random unit draws, summed device by device.

    The loop drives the two gate lines apart by a common fraction x until the
    N copy's PMOS and NMOS currents are equal; every X copy then carries its
    own PMOS current less its NMOS current at that x.
    """
    generator = np.random.default_rng(seed)
    pmos = 1 + sigma_p * generator.standard_normal((samples, k + 1))
    nmos = 1 + sigma_n * generator.standard_normal((samples, k + 1))
    x = (nmos[:, 0] - pmos[:, 0]) / (nmos[:, 0] + pmos[:, 0])
    per_unit = pmos[:, 1:] * (1 + x[:, None]) - nmos[:, 1:] * (1 - x[:, None])
    return unit_ua * per_unit.sum(axis=1)
