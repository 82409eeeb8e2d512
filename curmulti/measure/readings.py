"""Bench output readers."""

import math
import os
import re
import subprocess

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))

# Codes by gain, G = 8 * (code + 1)
GAINS = tuple(8 * (code + 1) for code in range(8))
OCTAVE_GAINS = (8, 16, 32, 64)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def number(text, what):
    """Parse one finite number, or fail naming what it was."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {text} is not finite")
    return value


def read_text(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def split_points(text, bench, path):
    """Split a points file into its blocks, keyed by gain; the first line names the bench."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"bench {bench}":
        raise MeasureError(f"{path}: does not begin with 'bench {bench}'")
    blocks = {}
    current = None
    for line in lines[1:]:
        if not line.strip():
            continue
        match = re.fullmatch(r"point g(\d+)", line.strip())
        if match:
            current = int(match.group(1))
            if current in blocks:
                raise MeasureError(f"{path}: point g{current} appears twice")
            blocks[current] = []
        elif current is None:
            raise MeasureError(f"{path}: line before the first point: {line.strip()}")
        else:
            blocks[current].append(line)
    return blocks


def assignments(lines, what):
    """The "name = value" lines of a block as a dict; any other line fails."""
    found = {}
    for line in lines:
        match = re.fullmatch(r"(\S+)\s*=\s*(\S+)", line.strip())
        if not match:
            raise MeasureError(f"{what}: unparsed line '{line.strip()}'")
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{what}: {name} appears twice")
        found[name] = number(value, f"{what} {name}")
    return found


def read_post(path):
    """The figures of one post log; a failed figure or a name printed twice fails."""
    found = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"(\w+) = (.+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{path}: {name} printed twice")
        if value.startswith("failed"):
            raise MeasureError(f"{path}: {name} {value}")
        found[name] = number(value, f"{path} {name}")
    return found


def commit():
    """The checked-out commit, and whether the tree differs from it, for a generated page's label."""
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise MeasureError("git rev-parse failed: " + found.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    return found.stdout.strip() + (" with uncommitted changes" if dirty.strip() else "")


def write_figure(name, value, digits=6):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.{digits}g}")


def write_failed(name, reason):
    """Print a failed reading, which signoff takes as no value."""
    print(f"{name} = failed ({reason})")


def run_dir(argv):
    """The run folder: the first argument, else SIGNOFF_DIR."""
    if len(argv) > 1:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: pass one or set SIGNOFF_DIR")
    return folder


def post(bench, figures, argv):
    """Print a post script's figures, failed ones with their reason; return the exit status.

    figures gives a dict, or a list of name and value pairs where a name is printed more than once.
    """
    try:
        results = figures(run_dir(argv))
    except MeasureError as error:
        print(f"{bench} post: {error}")
        return 1
    pairs = list(results.items()) if isinstance(results, dict) else list(results)
    for name, value in pairs:
        if isinstance(value, str):
            write_failed(name, value)
        else:
            write_figure(name, value)
    failed = [name for name, value in pairs if isinstance(value, str)]
    print(f"{bench} post: {len(pairs) - len(failed)} figures read, {len(failed)} failed")
    return 0
