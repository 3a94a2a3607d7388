"""The merge checks what it merges; `lib` writes where its corner
says.  Pure: synthetic per-cell files from tests/cases/merge/, no ngspice.

Each probe: a bad input is rejected with a LibertyError naming the file and
the line, and the output is never written (an existing output is left
exactly as it was)."""
import hashlib
import re
import shutil
from pathlib import Path

import pytest

from lucor.liberty.merge import merge
from lucor.liberty.read import LibertyError
from tests.conftest import CASES

TT = "tt_025C_1v80"
INV, BUF = CASES / "merge" / "inv_1_tt.lib", CASES / "merge" / "buf_1_tt.lib"
BUF_SS = CASES / "merge" / "buf_1_ss_100C_1v60.lib"


def _edited(tmp_path, src, old, new, name=None, count=1):
    text = src.read_text()
    assert text.count(old) >= count, (old, src)
    out = tmp_path / (name or src.name)
    out.write_text(text.replace(old, new, count))
    return out


def _line_of(path, needle):
    return next(i for i, ln in enumerate(path.read_text().splitlines(), 1) if needle in ln)


def _rejects(tmp_path, inputs, pattern, corner=TT):
    """merge raises LibertyError matching `pattern`; a prior output stays."""
    out = tmp_path / "out" / "merged.lib"
    out.parent.mkdir(exist_ok=True)
    out.write_text("previous output\n")
    with pytest.raises(LibertyError) as e:
        merge(inputs, out, "lucor_x", corner)
    msg = str(e.value)
    assert re.search(pattern, msg), msg
    assert out.read_text() == "previous output\n", "a failed merge touched its output"
    assert [p.name for p in out.parent.iterdir()] == ["merged.lib"], "a failed merge left a temporary file"
    return msg


def test_good_inputs_merge(tmp_path):
    out = merge([INV, BUF], tmp_path / "m.lib", f"lucor_{TT}", TT)
    text = out.read_text()
    assert text.count("  cell (") == 2 and f"library (lucor_{TT})" in text
    assert not [p for p in tmp_path.iterdir() if p.name != "m.lib"]


def test_wrong_corner_header_rejected(tmp_path):
    # the probe: ss cells merged as tt
    msg = _rejects(tmp_path, [INV, BUF_SS], r"buf_1_ss_100C_1v60\.lib:\d+: .*ss_100C_1v60.*tt_025C_1v80")
    assert str(BUF_SS) in msg
    # tt files told they are ss
    _rejects(tmp_path, [INV], rf"{re.escape(str(INV))}:\d+: .*tt_025C_1v80.*ss_100C_1v60", corner="ss_100C_1v60")


@pytest.mark.parametrize("old,new,what", [
    ("nom_voltage : 1.8;", "nom_voltage : 1.28;", "nom_voltage"),
    ("nom_temperature : 25;", "nom_temperature : -40;", "nom_temperature"),
    ("nom_process : 1;", "nom_process : 1.1;", "nom_process"),
    ('default_operating_conditions : "tt_025C_1v80";', 'default_operating_conditions : "ss_n40C_1v28";',
     "default_operating_conditions"),
    ("    voltage : 1.8;", "    voltage : 1.28;", "operating_conditions .*voltage"),
    ('operating_conditions ("tt_025C_1v80")', 'operating_conditions ("ss_n40C_1v28")', "operating_conditions"),
])
def test_one_header_value_off_corner_rejected(tmp_path, old, new, what):
    """Only one header value differs from the corner (the library name still
    says tt): rejected, naming the file, the line and the attribute."""
    bad = _edited(tmp_path, BUF, old, new)
    line = _line_of(bad, new.strip().split(" {")[0])
    msg = _rejects(tmp_path, [INV, bad], rf"{re.escape(str(bad))}:{line}: {what}")
    assert "tt_025C_1v80" in msg


def test_output_name_of_another_corner_rejected(tmp_path):
    with pytest.raises(LibertyError, match="names corner ss_100C_1v60"):
        merge([INV, BUF], tmp_path / "m.lib", "lucor_ss_100C_1v60", TT)
    assert not list(tmp_path.iterdir())


def test_duplicate_cell_rejected(tmp_path):
    # merge a.lib a.lib
    line = _line_of(INV, "cell (lucor_inv_1)")
    _rejects(tmp_path, [INV, INV], rf"{re.escape(str(INV))}:{line}: cell lucor_inv_1 is defined twice")
    # the same cell in two different files
    copy = tmp_path / "inv_copy.lib"
    copy.write_text(INV.read_text())
    _rejects(tmp_path, [INV, BUF, copy], rf"{re.escape(str(copy))}:{line}: cell lucor_inv_1 is defined twice "
                                         rf"\(first at {re.escape(str(INV))}:{line}\)")


@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf", "Infinity"])
def test_non_finite_table_value_rejected(tmp_path, value):
    row = '"0.0177086, 0.0272217, 0.0480926, '
    bad = _edited(tmp_path, INV, row, f'"0.0177086, {value}, 0.0480926, ')
    line = _line_of(bad, f"0.0177086, {value},")
    _rejects(tmp_path, [bad, BUF], rf"{re.escape(str(bad))}:{line}: cell lucor_inv_1 / pin Y / timing A->Y / "
                                   r"cell_rise: values entry \[0\]\[1\] is .*not a finite number")


def test_non_finite_attribute_rejected(tmp_path):
    bad = _edited(tmp_path, BUF, "cell_leakage_power : 0.354604;", "cell_leakage_power : nan;")
    line = _line_of(bad, "cell_leakage_power : nan")
    _rejects(tmp_path, [INV, bad], rf"{re.escape(str(bad))}:{line}: cell lucor_buf_1: cell_leakage_power is nan")


@pytest.mark.parametrize("old,new", [
    ('index_2 ("0.001221, 0.002814, 0.006486,', 'index_2 ("0.001221, 0.006486, 0.002814,'),    # swapped
    ('index_1 ("0.01, 0.0230506, 0.0531329,', 'index_1 ("0.01, 0.01, 0.0531329,'),             # repeated
])
def test_non_monotone_index_rejected(tmp_path, old, new):
    bad = _edited(tmp_path, INV, old, new)
    line = _line_of(bad, new)
    name = new.split(" ")[0]
    _rejects(tmp_path, [bad, BUF], rf"{re.escape(str(bad))}:{line}: cell lucor_inv_1 .*: {name} is not strictly "
                                   "increasing")


def test_lib_default_out_follows_corner(tmp_path, monkeypatch):
    """`lib --corner X` without --out writes into build/X/cells."""
    from lucor import cli
    from lucor.gates import run as admission
    from lucor.gates import verdict as gates
    seen = []
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli, "_characterise", lambda args, ex, stats=None, names=None: (None, {}))
    monkeypatch.setattr(admission, "run_gates", lambda env, data, ex, work, **kw: admission.Gated(
        gates.Verdict(kw.get("corner", "x"), ()), candidate=Path(work) / "candidate" / "x.lib"))
    monkeypatch.setattr(admission, "write_library",
                        lambda env, data, v, out, merged, candidate=None: (seen.append(str(out)) or [], None))
    cli.main(["lib", "--corner", "ss_n40C_1v28", "--jobs", "1", "lucor_inv_1"])
    cli.main(["lib", "--corner", "ff_n40C_1v95", "--jobs", "1", "--out", "elsewhere", "lucor_inv_1"])
    assert seen == ["build/ss_n40C_1v28/cells", "elsewhere"]


# --- the merge of `make lib` holds the verdict to its list check and its files --

def _verdict_and_cells(tmp_path, listed):
    from lucor.gates import verdict as G
    cells = tmp_path / "cells"
    cells.mkdir()
    paths = [shutil.copy(INV, cells / "lucor_inv_1.lib"), shutil.copy(BUF, cells / "lucor_buf_1.lib")]
    v = G.Verdict(TT, ("lucor_inv_1", "lucor_buf_1"), [
        G.GateItem(G.OFF_GRID, c, f"{c} A->Y cell_rise", True, "+1 %", 0.01, "5 %") for c in ("lucor_inv_1", "lucor_buf_1")])
    v.listed = listed
    v.files = {Path(p).stem: hashlib.sha256(Path(p).read_bytes()).hexdigest() for p in paths}
    return v.to_json(tmp_path / "gates.json"), [str(p) for p in paths]


@pytest.mark.parametrize("listed,ok", [({"list": "tests/unmet.toml", "ok": True}, True),
                                       ({"list": "tests/unmet.toml", "ok": False}, False), ({}, False)])
def test_merge_refuses_a_verdict_whose_list_check_failed_or_never_ran(tmp_path, capsys, listed, ok):
    from lucor import cli
    gates, inputs = _verdict_and_cells(tmp_path, listed)
    out = tmp_path / "m.lib"
    rc = cli.main(["merge", "--corner", TT, "--name", f"lucor_{TT}", "--gates", str(gates), "--out", str(out), *inputs])
    assert (rc in (0, None)) == ok and out.exists() == ok, capsys.readouterr().err
    if not ok:
        err = capsys.readouterr().err
        assert ("failed its list check" if listed else "never checked against the list") in err, err


def test_merge_refuses_a_cell_file_changed_after_its_check(tmp_path, capsys):
    """A cell file edited after lib checked it against the gates' candidate
    (one digit of one table) is not the file the verdict names: refused."""
    from lucor import cli
    gates, inputs = _verdict_and_cells(tmp_path, {"list": "tests/unmet.toml", "ok": True})
    text = Path(inputs[0]).read_text()
    i = text.index("values")
    j = next(k for k in range(i, len(text)) if text[k].isdigit() and text[k] != "0")
    Path(inputs[0]).write_text(text[:j] + str(int(text[j]) % 9 + 1) + text[j + 1:])
    out = tmp_path / "m.lib"
    rc = cli.main(["merge", "--corner", TT, "--name", f"lucor_{TT}", "--gates", str(gates), "--out", str(out), *inputs])
    assert rc == 1 and not out.exists()
    assert "not the files lib checked" in capsys.readouterr().err
