"""Sizing corners."""

import os
import tomllib
from dataclasses import dataclass

LIMITS = os.path.join(os.path.dirname(__file__), "..", "..", "signoff", "curmulti.limits.toml")
SPREADS = ("typ", "low", "high")


class CornerError(ValueError):
    """A corner cannot be read or its models cannot be loaded."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def spec(path=LIMITS):
    """Return the corners of the locked limits file, in file order."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except FileNotFoundError:
        raise CornerError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    corners = []
    for index, table in enumerate(limits.get("corner", []), 1):
        name = table.get("name", f"corner {index}")
        for key in ("name", "process", "vdd", "temp"):
            if key not in table:
                raise CornerError(f"{path}: {name} has no {key}")
        for key in ("vdd", "temp"):
            if isinstance(table[key], bool) or not isinstance(table[key], (int, float)):
                raise CornerError(f"{path}: {name} has a {key} that is not a number")
        corners.append(Corner(table["name"], table["process"], float(table["vdd"]),
                              float(table["temp"])))
    if not corners:
        raise CornerError(f"{path}: no [[corner]] tables")
    return corners


def crossings():
    """Return the corners that the sizing adds to the specification's."""
    return [
        Corner("ss_m40_1v62", "ss", 1.62, -40.0),
        Corner("ff_125_1v62", "ff", 1.62, 125.0),
        # sf in the cold has the largest PMOS vsg of the device table, so the least headroom
        Corner("sf_m40_1v62", "sf", 1.62, -40.0),
        Corner("ss_m40_rclow", "ss", 1.8, -40.0, res="low", cap="low"),
        Corner("ff_125_rchigh", "ff", 1.8, 125.0, res="high", cap="high"),
    ]


def everything(path=LIMITS):
    return spec(path) + crossings()


def library():
    """Return the path of the kit's combined model library."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise CornerError(f"{path}: no combined model library")
    return path


def section(path, process):
    """Return the lines of one .lib section of a model library."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    found, inside = [], False
    for line in lines:
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
            continue
        if inside and words[:2] == [".endl", process]:
            return found
        if inside:
            found.append(line)
    raise CornerError(f"{path}: no complete section .lib {process}")


def model_lines(corner):
    """Return the lines that load the kit's models, temperature and supply for a corner."""
    for key in ("res", "cap"):
        if getattr(corner, key) not in SPREADS:
            raise CornerError(f"{corner.name}: {key} {getattr(corner, key)!r} is not one of "
                              f"{', '.join(SPREADS)}")
    path = library()
    tail = [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    if corner.res == "typ" and corner.cap == "typ":
        section(path, corner.process)
        return [f".lib {path} {corner.process}"] + tail

    # The kit pairs low and high passives only with typical transistors, so write the
    # process's section out with the passive files swapped and every include made absolute
    folder = os.path.dirname(path)
    spread = {"typ": "typical", "low": "low", "high": "high"}
    swaps = {"rescap/res_typical__cap_typical":
             f"rescap/res_{spread[corner.res]}__cap_{spread[corner.cap]}"}
    if corner.res != "typ":
        swaps["continuous/parameters_res_nom"] = f"continuous/parameters_res_{corner.res}"
    if corner.cap != "typ":
        swaps["continuous/parameters_cap_nom"] = f"continuous/parameters_cap_{corner.cap}"
    used = set()
    lines = []
    for line in section(path, corner.process):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() != ".include":
            lines.append(line)
            continue

        # Swap a passive file for its corner's
        include = words[1].strip("\"'")
        for old, new in swaps.items():
            if include.startswith(old):
                include = new + include[len(old):]
                used.add(old)
                target = os.path.join(folder, include)
                if not os.path.isfile(target):
                    raise CornerError(f"{corner.name}: the kit has no {target}")
        lines.append(f".include {os.path.join(folder, include)}")

    missing = sorted(set(swaps) - used)
    if missing:
        raise CornerError(f"{corner.name}: section .lib {corner.process} of {path} includes no "
                          f"{', '.join(missing)}")
    return lines + tail
