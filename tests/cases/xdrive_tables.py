"""Generated impedance tables of the xdrive post's cases."""

import pathlib
import sys
from dataclasses import replace

import numpy as np

from curmulti.measure.readings import OCTAVE_GAINS
from curmulti.sizing import model

FOLDER = pathlib.Path(__file__).resolve().parent
SWEEP_HZ = (10e3, 1e9)
BAND_HZ = (10e3, 300e6)

# ngspice 45 writes 40 points a decade over the five decades as 201 points
GRID_HZ = np.geomspace(*SWEEP_HZ, 201)

# Behavioural core of design review finding 15 and S3
CORE = model.Core(gm=15e-6, k=7, cc=5e-12, rn=10e3)

# Cores at k = G - 1 for each octave gain
CORES = {
    # Gate lines at 2 MHz put the least damping at G = 32 near 0.35
    "second_pole": replace(CORE, pole_2=10e6, pole_p=2e6, pole_n=2e6),
    "compensated_g8": replace(CORE, pole_2=7e6),
    "no_branch": replace(CORE, cc=0.0, rn=0.0, pole_2=5e6),
}

# Resonances as (Hz, damping, Ohm at DC), the same at every gain
MODES = {
    "two_modes": ((2e6, 0.3, 1e3), (20e6, 0.6, 1e3)),
    "two_modes_swapped": ((2e6, 0.6, 1e3), (20e6, 0.3, 1e3)),
    "high_mode": ((2e6, 0.6, 1e3), (250e6, 0.3, 1e3)),
}

# Cluttered cases: a 2 MHz mode (0.7) behind forty seeded pole and zero pairs from 10 MHz to 5 GHz,
# as a circuit's many poles, one seed at each code's place in the table. On each, the fit of least
# order over the whole table holds a pair less damped than any true pole.
CLUTTER_MODE = (2e6, 0.7)
CLUTTER_PAIRS = 40
CLUTTER_SEEDS = {8: 7, 16: 8, 32: 9, 64: 11}

# DC path beside the resonances: Ohm and its real pole, Hz
DC_PATH = (10e3, 100e3)

CASES = tuple(CORES) + tuple(MODES) + ("cluttered",)


def resonances(modes):
    """Poles and residues of the resonance cases, rad/s, with the DC path's pole first."""
    resistance, corner = DC_PATH
    poles, found = [complex(-2 * np.pi * corner)], [2 * np.pi * corner * resistance]
    for hz, zeta, resistance in modes:
        omega = 2 * np.pi * hz
        upper = complex(-zeta * omega, omega * np.sqrt(1 - zeta ** 2))

        # Split R w^2 / (s^2 + 2 zeta w s + w^2) into its conjugate pair
        residue = resistance * omega ** 2 / (2j * upper.imag)
        poles += [upper, upper.conjugate()]
        found += [residue, residue.conjugate()]
    return np.array(poles), np.array(found)


def second_order(s, hz, zeta):
    omega = 2 * np.pi * hz
    return omega ** 2 / (s ** 2 + 2 * zeta * omega * s + omega ** 2)


def cluttered(seed):
    """Z of one cluttered case over the grid, and its exact poles."""
    resistance, corner = DC_PATH
    s = 2j * np.pi * GRID_HZ
    values = resistance / (1 + s / (2 * np.pi * corner)) * second_order(s, *CLUTTER_MODE)
    omega = 2 * np.pi * CLUTTER_MODE[0]
    upper = omega * complex(-CLUTTER_MODE[1], np.sqrt(1 - CLUTTER_MODE[1] ** 2))
    poles = [complex(-2 * np.pi * corner), upper, upper.conjugate()]

    # Each pair: a real pole, or with odd 0.3 a resonance of 0.7 to 1, with its zero up to 30% away
    generator = np.random.default_rng(seed)
    for _ in range(CLUTTER_PAIRS):
        hz = 10 ** generator.uniform(7, 9.7)
        spread = 1 + generator.uniform(-0.3, 0.3)
        if generator.uniform() < 0.3:
            zeta = generator.uniform(0.7, 1.0)
            values = values * second_order(s, hz, zeta) / second_order(s, hz * spread, zeta)
            omega = 2 * np.pi * hz
            upper = omega * complex(-zeta, np.sqrt(1 - zeta ** 2))
            poles += [upper, upper.conjugate()]
        else:
            values = values * (1 + s / (2 * np.pi * hz * spread)) / (1 + s / (2 * np.pi * hz))
            poles.append(complex(-2 * np.pi * hz))
    return values, np.array(poles)


def impedance(case, gain):
    """Z at X over the grid and the exact poles of one case at one gain."""
    if case == "cluttered":
        return cluttered(CLUTTER_SEEDS[gain])
    if case in CORES:
        core = replace(CORES[case], k=gain - 1)
        return 1 / (model.admittance(core, GRID_HZ) + core.dc), model.x_poles(core)
    poles, found = resonances(MODES[case])
    s = 2j * np.pi * GRID_HZ
    return (found[None, :] / (s[:, None] - poles[None, :])).sum(axis=1), poles


def exact(case, gain):
    """Least damping of the exact poles whose natural frequency lies in the band."""
    poles = impedance(case, gain)[1]
    natural = np.abs(poles) / (2 * np.pi)
    inside = poles[(natural >= BAND_HZ[0]) & (natural <= BAND_HZ[1])]
    return min(model.damping(pole) for pole in inside)


def table(case):
    """The case as the bench writes xdrive_points.txt, rows as wrdata prints them."""
    lines = ["bench xdrive"]
    for gain in OCTAVE_GAINS:
        values = impedance(case, gain)[0]
        lines.append(f"point g{gain}")
        lines += ["".join(f"{field: .8e} " for field in (hz, value.real, value.imag))
                  for hz, value in zip(GRID_HZ, values)]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) > 1:
        print("usage: python3 -m tests.cases.xdrive_tables [OUTDIR]")
        return 2
    folder = pathlib.Path(argv[0]) if argv else FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    print(f"# Generated by tests/cases/xdrive_tables.py into {folder}; "
          "the tables are committed beside the script")
    for case in CASES:
        path = folder / f"xdrive_{case}.txt"
        path.write_text(table(case))
        dampings = ", ".join(f"G = {gain} {exact(case, gain):.4f}" for gain in OCTAVE_GAINS)
        print(f"{case}: wrote {path.name}, exact least damping {dampings}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
