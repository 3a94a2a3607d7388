"""`lucor check` and the off-grid check's first step: every value
of a library against the characterised value at its own grid point, so a
hand-edited library fails with a named error.  Uses the session's
characterisation (no deck of its own; the CLI run is served from the cache)."""
import os
import re
import subprocess
import sys

import pytest

from lucor.liberty.read import LibertyError, read
from tests.conftest import ROOT


def _table_line(path, cell, pin, related, table, row, timing_type=None):
    """(line number, text) of values row `row` of `table` in the timing
    group of `cell`/`pin` with related_pin `related`."""
    lib = read(path)
    c = next(g for g in lib.cells() if g.name == cell)
    p = next(g for g in c.groups("pin") if g.name == pin)
    t = next(g for g in p.groups("timing") if g.attr("related_pin").text() == related
             and (timing_type is None or g.attr("timing_type").text() == timing_type))
    return t.groups(table)[0].attr("values").values[row].line


def _set_entry(text, line, col, new):
    """Replace entry `col` of the values row on 1-based `line`; returns
    (new text, old value)."""
    lines = text.split("\n")
    m = re.match(r'(\s*")([^"]*)(".*)', lines[line - 1])
    parts = [x.strip() for x in m.group(2).split(",")]
    old = parts[col]
    parts[col] = new
    lines[line - 1] = m.group(1) + ", ".join(parts) + m.group(3)
    return "\n".join(lines), old


def _leak_line(path, cell, when):
    lib = read(path)
    c = next(g for g in lib.cells() if g.name == cell)
    g = next(g for g in c.groups("leakage_power") if g.attr("when").text() == when)
    return g.attr("value").line


def test_check_names_each_edited_value(characterised, tmp_path):
    """One delay entry set to -5, one setup constraint and one leakage value
    moved: each named (file:line, cell, arc, table, index, written vs
    characterised); the unedited library passes."""
    from lucor.correlate.gridcheck import GridMismatch, compare_grid
    env, data, _, merged = characterised
    n = compare_grid(env, data, merged)
    assert n > 5000, n
    text = merged.read_text()
    l1 = _table_line(merged, "lucor_nand2_1", "Y", "B", "cell_fall", 3)
    text, v1 = _set_entry(text, l1, 4, "-5")
    l2 = _table_line(merged, "lucor_dfxtp_1", "D", "CLK", "rise_constraint", 1, "setup_rising")
    v2 = _set_entry(text, l2, 2, "0")[1]
    text, _ = _set_entry(text, l2, 2, f"{float(v2) + 0.001:g}")
    l3 = _leak_line(merged, "lucor_mux2_1", "A0&!A1&S")
    lines = text.split("\n")
    lines[l3 - 1] = re.sub(r"value : ([^;]+);", lambda m: f"value : {2 * float(m.group(1)):g};", lines[l3 - 1])
    bad = tmp_path / "edited.lib"
    bad.write_text("\n".join(lines))
    with pytest.raises(GridMismatch) as e:
        compare_grid(env, data, bad)
    msg = str(e.value)
    print(msg)
    assert "3 value(s) differ" in msg
    assert re.search(rf"{re.escape(str(bad))}:{l1}: cell lucor_nand2_1 / pin Y / timing B->Y( when \S+)? / "
                     rf"cell_fall: values\[3\]\[4\]: written -5, characterised {re.escape(v1)}\b", msg), msg
    assert re.search(rf"{re.escape(str(bad))}:{l2}: cell lucor_dfxtp_1 / pin D / timing CLK->D setup_rising / "
                     rf"rise_constraint: values\[1\]\[2\]: written \S+, characterised {re.escape(v2)}\b", msg), msg
    assert re.search(rf"{re.escape(str(bad))}:{l3}: cell lucor_mux2_1 / leakage_power when A0&!A1&S: value: "
                     r"written \S+, characterised \S+", msg), msg


def test_check_rejects_nan_entry(characterised, tmp_path):
    from lucor.liberty.read import lint
    env, data, _, merged = characterised
    line = _table_line(merged, "lucor_inv_1", "Y", "A", "rise_transition", 2)
    text, _ = _set_entry(merged.read_text(), line, 5, "nan")
    bad = tmp_path / "nan.lib"
    bad.write_text(text)
    with pytest.raises(LibertyError, match=rf"{re.escape(str(bad))}:{line}: cell lucor_inv_1 / pin Y / timing A->Y / "
                                           r"rise_transition: values entry \[2\]\[5\] is nan"):
        lint(bad, env.corner)


def test_offgrid_runs_the_grid_check_first(characterised, tmp_path):
    """run_off_grid on an edited library stops at the grid check, before any
    deck or STA run (its work folder is never made)."""
    from lucor.correlate.gridcheck import GridMismatch
    from lucor.gates.offgrid import run_off_grid
    env, data, _, merged = characterised
    line = _table_line(merged, "lucor_nor2_1", "Y", "A", "cell_rise", 0)
    for value, err in (("-5", GridMismatch), ("nan", LibertyError)):
        text, _ = _set_entry(merged.read_text(), line, 0, value)
        bad = tmp_path / f"{value}.lib"
        bad.write_text(text)
        with pytest.raises(err, match=rf"{re.escape(str(bad))}:{line}: cell lucor_nor2_1 "):
            run_off_grid(env, {"lucor_nor2_1": data["lucor_nor2_1"]}, [bad], tmp_path / "og")
        assert not (tmp_path / "og").exists()


def test_check_command(characterised, tmp_path):
    """`lucor check LIB --corner X` on INV x1's own file: passes as written,
    exit 1 naming the entry with one value set to -5 (served from the cache)."""
    env, _, paths, _ = characterised
    inv = next(p for p in paths if p.stem == "lucor_inv_1")
    cmd = [sys.executable, "-m", "lucor.cli", "check", "--corner", env.corner.name, "--jobs", "2"]
    environ = dict(os.environ)
    r = subprocess.run(cmd + [str(inv)], cwd=ROOT, env=environ, capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "each equal to its characterised value" in r.stdout
    line = _table_line(inv, "lucor_inv_1", "Y", "A", "cell_fall", 6)
    text, _ = _set_entry(inv.read_text(), line, 6, "-5")
    bad = tmp_path / "inv.lib"
    bad.write_text(text)
    r = subprocess.run(cmd + [str(bad)], cwd=ROOT, env=environ, capture_output=True, text=True, timeout=600)
    assert r.returncode == 1, r.stdout + r.stderr
    assert re.search(rf"{re.escape(str(bad))}:{line}: cell lucor_inv_1 / pin Y / timing A->Y / cell_fall: "
                     r"values\[6\]\[6\]: written -5", r.stderr), r.stderr
