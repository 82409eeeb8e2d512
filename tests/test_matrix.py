"""Size matrix tests."""

import os
import re

from curmulti.primitives import matrix

CONFIG = os.path.join(os.path.dirname(__file__), "..", "signoff", "curmulti.toml")


def test_matrix_listed_in_signoff_config(tmp_path):
    with open(CONFIG) as handle:
        text = handle.read()
    block = re.search(r"^cells = \[(.*?)^\]", text, re.S | re.M)
    assert block, "no cells list in the sign-off configuration"
    listed = re.findall(r'"(\w+)"', block.group(1))
    assert listed == matrix.build(str(tmp_path))


def test_matrix_names_unique(tmp_path):
    names = matrix.build(str(tmp_path))
    assert len(names) == len(set(names))
    print(f"matrix: {len(names)} cells")
