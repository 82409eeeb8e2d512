"""Shared bench runs of the tests."""

import os

import pytest

from curmulti.measure import predictions


@pytest.fixture(scope="session")
def typical_runs():
    """Run the xdrive and loop benches once at the typical corner; return each one's run folder."""
    found = {}
    for bench in ("xdrive", "loop"):
        print(f"running the {bench} bench at {predictions.CORNER} on the schematic")
        found[bench] = os.path.join(predictions.simulate(bench, 0), bench, predictions.CORNER)
    return found
