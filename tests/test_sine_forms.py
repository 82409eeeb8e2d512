"""Short and long form of the sine bench."""

import pytest

from curmulti.measure import predictions, readings, sine_forms
from curmulti.measure.readings import MeasureError

THD = {8: -74.57, 16: -72.79, 32: -71.96, 64: -71.54}
Q = {8: 20.53, 16: 18.87, 32: 18.13, 64: 17.78}


def post_path(folder, form, corner):
    return folder / form / "spec" / "sine" / corner / "post.log"


def write_forms(folder, changes=None):
    """Post logs of both forms at every corner, alike except where changes gives (form, corner, name) a value."""
    changes = changes or {}
    for form in sine_forms.FORMS:
        for corner in sine_forms.CORNERS:
            lines = []
            for gain in THD:
                for name, value in ((f"thd_g{gain}_db", THD[gain]), (f"xcheck_q_g{gain}_pct", 0.26),
                                    (f"q_tran_g{gain}", Q[gain])):
                    lines.append(f"{name} = {changes.get((form, corner, name), value)}")
            lines.append("sine post: 12 figures read, 0 failed")
            path = post_path(folder, form, corner)
            path.parent.mkdir(parents=True)
            path.write_text("\n".join(lines) + "\n")


def replace(folder, form, corner, old, new):
    path = post_path(folder, form, corner)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.fixture(autouse=True)
def fixed_commit(monkeypatch):
    monkeypatch.setattr(readings, "commit", lambda: "test")


def test_forms_agree(tmp_path):
    print("both forms alike at three corners")
    write_forms(tmp_path)
    rows = sine_forms.compare(str(tmp_path))
    assert len(rows) == 12
    assert all(row[-1] for row in rows)
    assert sine_forms.main([str(tmp_path)]) == 0
    assert (tmp_path / "forms.txt").read_text().startswith("commit test\n")


@pytest.mark.parametrize("name, short, long, agree", [
    ("thd_g32_db", -71.96 + 1.01, -71.96, False),
    ("thd_g32_db", -71.96, -71.96 + 1.01, False),
    ("thd_g32_db", -71.96 + 0.99, -71.96, True),
    ("thd_g32_db", -71.96, -71.96 + 0.99, True),
    ("q_tran_g32", 18.13 * 1.0051, 18.13, False),
    ("q_tran_g32", 18.13, 18.13 * 1.0051, False),
    ("q_tran_g32", 18.13 * 1.0049, 18.13, True),
    ("q_tran_g32", 18.13, 18.13 * 1.0049, True),
], ids=["thd past, short larger", "thd past, long larger", "thd inside, short larger", "thd inside, long larger",
        "q past, short larger", "q past, long larger", "q inside, short larger", "q inside, long larger"])
def test_gap_at_one_code(tmp_path, name, short, long, agree):
    print(f"ss_125 {name}: short {short:.4f}, long {long:.4f}, expect agree {agree}")
    write_forms(tmp_path, {("short", "ss_125", name): short, ("long", "ss_125", name): long})
    rows = sine_forms.compare(str(tmp_path))
    verdicts = {(row[0], row[1]): row[-1] for row in rows}
    assert verdicts.pop(("ss_125", 32)) is agree
    assert all(verdicts.values())
    assert sine_forms.main([str(tmp_path)]) == (0 if agree else 1)


@pytest.mark.parametrize("form, corner, old, new, message", [
    ("short", "tt_27", "thd_g16_db = -72.79", "thd_g16_db = failed (no transient for G = 16)", "failed"),
    ("long", "ff_m40", "q_tran_g64 = 17.78\n", "", "no q_tran_g64"),
    ("long", "ss_125", "q_tran_g8 = 20.53\n", "q_tran_g8 = 20.53\nq_tran_g8 = 20.53\n", "q_tran_g8 printed twice"),
    ("short", "ff_m40", "thd_g32_db = -71.96", "thd_g32_db = -71.9.6", "is not a number"),
    ("long", "tt_27", "q_tran_g16 = 18.87", "q_tran_g16 = 0", "q_tran_g16 is zero"),
], ids=["failed figure", "missing figure", "name twice", "garbled number", "zero Q"])
def test_bad_post_fails(tmp_path, capsys, form, corner, old, new, message):
    print(f"{form} {corner}: {new.strip() or 'no ' + old.strip()}")
    write_forms(tmp_path)
    replace(tmp_path, form, corner, old, new)
    with pytest.raises(MeasureError, match=message):
        sine_forms.compare(str(tmp_path))
    assert sine_forms.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().out


def test_missing_post_fails(tmp_path):
    print("no long form post log at ss_125")
    write_forms(tmp_path)
    post_path(tmp_path, "long", "ss_125").unlink()
    with pytest.raises(MeasureError, match="missing"):
        sine_forms.compare(str(tmp_path))
    assert sine_forms.main([str(tmp_path)]) == 1


# Section of the core figures page

def test_core_figures_section_reads_the_runs(tmp_path):
    print("forms.txt and both forms alike")
    write_forms(tmp_path)
    assert sine_forms.main([str(tmp_path)]) == 0
    made_at, table = predictions.forms_section(str(tmp_path))
    assert made_at == "test"
    assert table.count("| yes |") == 12


@pytest.mark.parametrize("summary, message", [
    (None, "missing"), ("", "does not begin with the commit"), ("| Corner |\n", "does not begin with the commit"),
], ids=["no summary", "empty summary", "no commit line"])
def test_core_figures_section_refuses_a_bad_summary(tmp_path, summary, message):
    print(f"forms.txt: {summary!r}")
    write_forms(tmp_path)
    if summary is not None:
        (tmp_path / "forms.txt").write_text(summary)
    with pytest.raises(MeasureError, match=message):
        predictions.forms_section(str(tmp_path))


def test_core_figures_section_refuses_forms_apart(tmp_path):
    print("forms.txt written, then the long form's THD at tt_27 G = 8 moved by 2 dB")
    write_forms(tmp_path)
    assert sine_forms.main([str(tmp_path)]) == 0
    replace(tmp_path, "long", "tt_27", "thd_g8_db = -74.57", "thd_g8_db = -72.57")
    with pytest.raises(MeasureError, match="disagree at tt_27 G = 8"):
        predictions.forms_section(str(tmp_path))
