"""Budgets of the core against computed figures."""

from dataclasses import dataclass

# Name, figure key, limit, sense ("max" or "min"), unit, what
BUDGETS = (
    ("Re(Y) at G = 64", "real_y_us", 0.80, "max", "uS", "every corner"),
    ("Q at G = 64", "q_g64", 10.0, "min", "", "every corner"),
    ("Cn, parasitic part", "cn_parasitic_pf", 0.5, "max", "pF", "estimate"),
    ("gX at G = 64", "gx_us", 0.20, "max", "uS", "every corner"),
    ("Cp", "cp_pf", 0.6, "max", "pF", "estimate"),
    ("Unit gate area, NMOS and PMOS", "unit_area_um2", 8.0, "min", "um2", "drawn"),
    ("Unit current, about 1 uA or less", "unit_current_ua", 1.05, "max", "uA", "tt_27"),
    ("Damping at X, current drive", "damping", 0.4, "min", "", "every corner, code and spread case"),
    ("Phase margin at N, G = 8 and 64", "phase_margin_deg", 45.0, "min", "deg", "every corner"),
    ("Quiescent current at G = 64", "iq_ua", 150.0, "max", "uA", "every corner"),
    ("Quiescent current at G = 64, limit", "iq_ua", 200.0, "max", "uA", "every corner"),
    ("Follower current times R", "follower_swing_v", 0.10, "min", "V", "every corner"),
    ("Headroom, signal path", "headroom_v", 0.05, "min", "V", "every corner and crossing"),
    ("Area", "area_um2", 25000.0, "max", "um2", "estimate"),
    ("Area, limit", "area_um2", 40000.0, "max", "um2", "estimate"),
)

@dataclass(frozen=True)
class Row:
    name: str
    key: str
    value: float
    where: str
    limit: float
    sense: str
    unit: str
    met: bool


def worst(values, sense):
    """The worst (place, value) of a {place: value} table: the least for a min budget."""
    if not values:
        raise ValueError("no values to judge")
    for place, value in values.items():
        if value != value or value is None:
            raise ValueError(f"{place}: no value")
    pick = min if sense == "min" else max
    place = pick(values, key=lambda name: values[name])
    return place, values[place]


def check(figures):
    """Judge every budget against figures ({key: {place: value}}); a missing key fails."""
    rows = []
    for name, key, limit, sense, unit, _ in BUDGETS:
        if key not in figures:
            raise KeyError(f"no figure for the budget '{name}' ({key})")
        place, value = worst(figures[key], sense)
        met = value >= limit if sense == "min" else value <= limit
        rows.append(Row(name, key, value, place, limit, sense, unit, met))
    return rows
