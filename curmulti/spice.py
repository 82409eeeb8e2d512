"""ngspice runner."""

import math
import os
import re
import subprocess

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))

# Most analysis points that one run may ask for
STEP_LIMIT = 100_000

# Lines that stop a run; ngspice prints its parameter-check and model errors in these words
ERROR = re.compile(r"error|fatal|could not find|aborted|failed|not available|no such|"
                   r"cannot|can't|unknown|singular|too small|not converge", re.IGNORECASE)

# A convergence aid that gives way to the next one; the point stands once a later aid completes
AID_FAILED = re.compile(r"^warning: (?:dynamic gmin|spice3 gmin|true gmin|source) stepping failed$", re.IGNORECASE)
AID_COMPLETED = re.compile(r"^note: (?:dynamic gmin|spice3 gmin|true gmin|source) stepping completed$", re.IGNORECASE)
AID_START = re.compile(r"^note: starting dynamic gmin stepping$", re.IGNORECASE)

# One thread for every run, whatever the deck sets
SPICEINIT = "set num_threads=1\n"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")
ANALYSES = ("op", "dc", "ac", "noise", "tran", "pz", "tf", "sens", "disto", "pss", "sp")
INCLUDE = re.compile(r"^\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", re.IGNORECASE)


class SpiceError(RuntimeError):
    """A deck that can't be run or counted, or an ngspice that can't be started."""


def value(text, line):
    """One SPICE number with its scale suffix, such as 1k, 50n or 1meg."""
    match = VALUE.match(text.lower())
    if not match:
        raise SpiceError(f"cannot count the steps of '{line}': '{text}' is not a number")
    number = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if not math.isfinite(number):
        raise SpiceError(f"cannot count the steps of '{line}': '{text}' is not finite")
    return number


def analysis_points(words, line):
    """The points that one analysis line asks for, or None for a line that is no analysis."""
    command = words[0].lower().lstrip(".")
    arguments = words[1:]
    if command in ANALYSES and any("{" in word or "$" in word for word in arguments):
        raise SpiceError(f"cannot count the steps of '{line}': a parameter in its sweep")
    if command == "op":
        return 1
    if command == "dc":
        if not arguments or len(arguments) % 4:
            raise SpiceError(f"cannot count the steps of '{line}'")
        points = 1
        for start in range(0, len(arguments), 4):
            low, high, step = (value(word, line) for word in arguments[start + 1:start + 4])
            if step == 0:
                raise SpiceError(f"cannot count the steps of '{line}': zero step")
            points *= math.floor(abs(high - low) / abs(step) + 1e-9) + 1
        return points
    if command in ("ac", "noise"):
        sweep = arguments if command == "ac" else arguments[2:]
        if len(sweep) < 4 or sweep[0].lower() not in ("dec", "oct", "lin"):
            raise SpiceError(f"cannot count the steps of '{line}'")
        count = value(sweep[1], line)
        low, high = value(sweep[2], line), value(sweep[3], line)
        if sweep[0].lower() == "lin":
            return math.ceil(count)
        if low <= 0 or high < low:
            raise SpiceError(f"cannot count the steps of '{line}': bad frequency range")
        octaves = math.log2(high / low) if sweep[0].lower() == "oct" else math.log10(high / low)
        return math.floor(count * octaves + 1e-6) + 1
    if command == "tran":
        numbers = [word for word in arguments if word.lower() != "uic"]
        if len(numbers) < 2:
            raise SpiceError(f"cannot count the steps of '{line}'")
        step, stop = value(numbers[0], line), value(numbers[1], line)
        start = value(numbers[2], line) if len(numbers) > 2 else 0.0
        if len(numbers) > 3:
            step = min(step, value(numbers[3], line))
        if step <= 0 or stop <= start:
            raise SpiceError(f"cannot count the steps of '{line}': bad step or stop time")
        return math.ceil((stop - start) / step - 1e-9) + 1
    if command in ("pz", "tf", "sens", "disto", "pss", "sp"):
        raise SpiceError(f"cannot count the steps of '{line}': {command} is not counted")
    return None


def logical_lines(text):
    """A deck's lines with continuations joined and whole-line comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def steps(text, folder, seen=()):
    """The analysis points that a deck asks for, loops and the project's includes counted.

    A deck whose count cannot be worked out is refused, never run unbounded.
    """
    # Skip the title line of a deck, but not of an included file
    if not seen:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    total = 0
    scale = [1]
    for line in logical_lines(text):
        words = line.split()
        command = words[0].lower()

        # Follow the project's own includes; model files hold no analysis
        include = INCLUDE.match(line)
        if include:
            path = os.path.normpath(os.path.join(folder, include.group(1)))
            if path.startswith(ROOT + os.sep) and os.path.isfile(path):
                if path in seen:
                    raise SpiceError(f"{path} includes itself")
                with open(path) as handle:
                    total += scale[-1] * steps(handle.read(), os.path.dirname(path), (*seen, path))
            continue

        # Multiply by the loops that hold the line
        if command == "foreach":
            scale.append(scale[-1] * max(len(words) - 2, 0))
            continue
        if command == "repeat":
            count = value(words[1], line) if len(words) > 1 else math.inf
            if not math.isfinite(count):
                raise SpiceError(f"cannot count the steps of '{line}'")
            scale.append(scale[-1] * int(count))
            continue
        if command in ("while", "dowhile", "goto", "label"):
            raise SpiceError(f"cannot count the steps of '{line}': an unbounded loop")
        if command == "if":
            scale.append(scale[-1])
            continue
        if command == "end":
            if len(scale) == 1:
                raise SpiceError(f"'{line}' closes no loop")
            scale.pop()
            continue

        points = analysis_points(words, line)
        if points is not None:
            total += scale[-1] * points
    if len(scale) != 1:
        raise SpiceError("a loop in the deck has no end")
    return total


def error_lines(output):
    """The lines of an ngspice output that report an error.

    A failed convergence aid is an error only when no later aid completes the same point.
    """
    errors, waiting = [], []
    for raw in output.splitlines():
        line = raw.strip()
        if AID_FAILED.match(line):
            waiting.append(line)
        elif AID_COMPLETED.match(line):
            waiting = []
        else:
            if AID_START.match(line):
                errors += waiting
                waiting = []
            if ERROR.search(line):
                errors.append(line)
    return errors + waiting


def run(name, text, folder, limit=STEP_LIMIT):
    """Run one deck in folder and return its printed output, its error lines and all it wrote.

    A run is bounded by the points that its analyses ask for, never by seconds, so that it is
    judged alike on a slow host. ngspice's iteration limits bound each point.
    """
    asked = steps(text, folder)
    if asked > limit:
        raise SpiceError(f"{name}: the deck asks for {asked} analysis points, over {limit}")
    path = os.path.join(folder, f"{name}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                                capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SpiceError(f"{name}: ngspice not found") from None
    output = result.stdout + result.stderr
    errors = error_lines(output)
    if result.returncode and not errors:
        errors = [f"ngspice exited with status {result.returncode}"]
    return result.stdout, errors, output
