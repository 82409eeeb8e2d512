"""Shared bench runs of the tests."""

import os
import subprocess

import pytest

from curmulti.measure import predictions

# Benches that several tests read at the typical corner, run side by side
TYPICAL = ("xdrive", "loop")


@pytest.fixture(scope="session")
def typical_runs(tmp_path_factory):
    """Run the xdrive and loop benches once at the typical corner; return each one's run folder."""
    out = tmp_path_factory.mktemp("typical")
    command = ["signoff", "sim", predictions.CONFIG, *TYPICAL, "--corner", predictions.CORNER, "--schematic",
               "--samples", "0", "-j", "2", "--out", str(out)]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=predictions.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited {result.returncode}\n{result.stdout}{result.stderr}")
    return {bench: os.path.join(out, "spec", bench, predictions.CORNER) for bench in TYPICAL}
