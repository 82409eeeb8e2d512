"""Vector fitting of a frequency response."""

from dataclasses import dataclass

import numpy as np

from curmulti.measure.readings import MeasureError

TWO_PI = 2 * np.pi

# Relocation passes of the poles before the last residue fit
PASSES = 30


@dataclass
class Fit:
    """A rational model sum(r / (s - p)) + d, with s in rad/s."""
    poles: np.ndarray
    residues: np.ndarray
    constant: float
    error: float = np.inf

    def __call__(self, frequency):
        return self.terms(frequency).sum(axis=1) + self.constant

    def terms(self, frequency):
        """Each pole's term at each frequency, one column a pole."""
        s = 1j * TWO_PI * np.asarray(frequency, dtype=float)
        return self.residues[None, :] / (s[:, None] - self.poles[None, :])

    def weights(self, frequency, values):
        """Each pole's largest term relative to the values over the table."""
        return np.max(np.abs(self.terms(frequency)) / np.abs(np.asarray(values))[:, None], axis=0)


def starting_poles(low, high, order):
    """Lightly damped pairs spread evenly in log frequency over the band, rad/s."""
    peaks = TWO_PI * np.logspace(np.log10(low), np.log10(high), order // 2)
    poles = [complex(-peak / 100, sign * peak) for peak in peaks for sign in (1, -1)]
    if order % 2:
        poles.append(complex(-TWO_PI * np.sqrt(low * high), 0))
    return np.array(poles)


def _split(poles):
    """Poles as (real ones, complex ones with positive imaginary part); refuse an unpaired complex pole."""
    real = [p.real for p in poles if abs(p.imag) <= 1e-9 * abs(p)]
    upper = [p for p in poles if p.imag > 1e-9 * abs(p)]
    lower = [p for p in poles if p.imag < -1e-9 * abs(p)]
    if len(upper) != len(lower):
        raise MeasureError("the fit left a complex pole without its conjugate")

    # Match each upper pole with the nearest lower one, which must be its conjugate
    unmatched = [np.conj(pole) for pole in lower]
    for pole in upper:
        index = int(np.argmin([abs(pole - other) for other in unmatched]))
        if abs(pole - unmatched[index]) > 1e-9 * abs(pole):
            raise MeasureError(f"the fit left the complex pole {pole:.6g} without its conjugate")
        del unmatched[index]
    return np.array(real), np.array(upper)


def _basis(s, real, upper):
    """Real-coefficient basis functions: 1/(s - a) for each real pole, two for each complex pair."""
    columns = [1 / (s - a) for a in real]
    for a in upper:
        first, second = 1 / (s - a), 1 / (s - np.conj(a))
        columns += [first + second, 1j * first - 1j * second]
    return np.array(columns).T if columns else np.zeros((len(s), 0), complex)


def _state(real, upper):
    """State matrix A and input vector b whose c^T (sI - A)^-1 b gives the basis above."""
    size = len(real) + 2 * len(upper)
    a_matrix, b_vector = np.zeros((size, size)), np.zeros(size)
    for index, a in enumerate(real):
        a_matrix[index, index], b_vector[index] = a, 1
    for index, a in enumerate(upper):
        row = len(real) + 2 * index
        a_matrix[row:row + 2, row:row + 2] = [[a.real, a.imag], [-a.imag, a.real]]
        b_vector[row] = 2
    return a_matrix, b_vector


def _solve(matrix, right):
    """Least squares with each column scaled to unit length."""
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1
    solution = np.linalg.lstsq(matrix / scale, right, rcond=None)[0]
    return solution / scale


def _stack(rows):
    """Complex rows as real rows, real parts over imaginary parts."""
    return np.concatenate([rows.real, rows.imag])


def relocate(s, values, weight, poles):
    """One relaxed pass: the zeros of the weighting function become the new poles."""
    real, upper = _split(poles)
    basis = _basis(s, real, upper)
    count, size = len(s), basis.shape[1]
    ones = np.ones((count, 1))

    # Rows: weight * (basis r + d - values * (basis c + c0)) = 0
    rows = weight[:, None] * np.hstack([basis, ones, -values[:, None] * basis, -values[:, None] * ones])
    matrix = _stack(rows)
    right = np.zeros(2 * count)

    # Relaxation: the weighting function's real part sums to the number of points
    relax = np.zeros((1, matrix.shape[1]))
    relax[0, size + 1:] = np.hstack([basis.real.sum(axis=0), count])
    scale = np.linalg.norm(matrix) / count
    matrix = np.vstack([matrix, scale * relax])
    right = np.append(right, scale * count)
    solution = _solve(matrix, right)
    c = solution[size + 1:2 * size + 1]
    c0 = solution[-1]
    if abs(c0) < 1e-8:
        raise MeasureError("the fit's weighting function has no constant term")

    a_matrix, b_vector = _state(real, upper)
    zeros = np.linalg.eigvals(a_matrix - np.outer(b_vector, c) / c0)

    # Keep conjugates exact
    zeros = np.where(np.abs(zeros.imag) <= 1e-9 * np.abs(zeros), zeros.real + 0j, zeros)
    return np.concatenate([zeros[np.abs(zeros.imag) <= 1e-9 * np.abs(zeros)],
                           [z for z in zeros if z.imag > 1e-9 * abs(z)],
                           [np.conj(z) for z in zeros if z.imag > 1e-9 * abs(z)]])


def residues(s, values, weight, poles):
    """Residues and constant for fixed poles, by least squares."""
    real, upper = _split(poles)
    basis = _basis(s, real, upper)
    rows = weight[:, None] * np.hstack([basis, np.ones((len(s), 1))])
    solution = _solve(_stack(rows), _stack(weight * values))
    coefficients, constant = solution[:-1], solution[-1]
    found = list(coefficients[:len(real)])
    pairs = coefficients[len(real):].reshape(-1, 2)
    found += [complex(first, second) for first, second in pairs]
    found += [complex(first, -second) for first, second in pairs]
    ordered = np.concatenate([real + 0j, upper, np.conj(upper)])
    return ordered, np.array(found, complex), float(constant)


def fit(frequency, values, order, passes=PASSES):
    """Fit order poles to values at frequency (Hz), weighted to relative error."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, complex)
    if len(frequency) < 2 * order + 2:
        raise MeasureError(f"{len(frequency)} points are too few for {order} poles")

    # Work in s over the band's geometric centre, for conditioning
    centre = TWO_PI * np.sqrt(frequency[0] * frequency[-1])
    s = 1j * TWO_PI * frequency / centre
    weight = 1 / np.abs(values)
    poles = starting_poles(frequency[0], frequency[-1], order) / centre
    for _ in range(passes):
        poles = relocate(s, values, weight, poles)
    poles, found, constant = residues(s, values, weight, poles)
    model = Fit(poles * centre, found * centre, constant)
    model.error = float(np.max(np.abs(model(frequency) - values) / np.abs(values)))
    return model


def lowest_fit(frequency, values, bound, orders):
    """The fit of least order within bound (largest relative error); fail if none is."""
    errors = []
    for order in orders:
        try:
            model = fit(frequency, values, order)
        except (MeasureError, np.linalg.LinAlgError) as error:
            errors.append(f"{order} poles: {error}")
            continue
        if model.error <= bound:
            return model
        errors.append(f"{order} poles {model.error:.3g}")
    raise MeasureError(f"no fit within a relative error of {bound:g}: " + ", ".join(errors))


def damping(pole):
    """Damping ratio of one pole: 1 for a real pole on the left, negative on the right."""
    return float(-pole.real / abs(pole))


def least_damping(poles):
    """The least damping ratio of a set of poles, with the pole that has it."""
    if len(poles) == 0:
        raise MeasureError("no poles to judge")
    index = int(np.argmin([damping(pole) for pole in poles]))
    return damping(poles[index]), complex(poles[index])
