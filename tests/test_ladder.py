"""The drive ladder, the tie cells and the library attributes:
delay falls and input capacitance rises with drive by the drive rule, Yosys's
hilomap maps constants onto the tie cells, every output's tables stay within
its max_transition up to its max_capacitance, the footprint is shared by a
family's drives, the area is a whole number of the kit's sites, and the
provenance comment keeps rebuilds byte-identical."""
import json
import os
import re
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from tests._summary import record
from tests._tools import CASES

from lucor.spec import scope

# The scope's ladder (lucor/spec.py): CI's pair INV x1/x4, make check-all's
# x1/x2/x4 of INV, BUF, NAND2 and NOR2.
LADDER = scope().ladder
# Each step up the ladder (x k -> x k'): delay at x1's C_max and the centre
# transition at most DELAY_STEP ** log2(k'/k) of the lower drive's (measured
# at tt for each doubling: 0.527..0.577, INV x1->x2 the smallest, BUF x2->x4
# the largest; an ideal m = k cell would halve it, less its own output
# capacitance's share).
DELAY_STEP = 0.6
# Input capacitance xk / x1 against the input stage's multiplier (k; BUF: m1):
# measured equal to 0.01 % (m = k copies of the same gate)
CAP_RATIO_RTOL = 0.01


def _worst_delay(env, d, load: float) -> float:
    """Worst cell_rise/cell_fall over the cell's arcs at the grid's centre
    input transition and `load`, as OpenSTA interpolates the tables."""
    from lucor.characterise.combinational import table_loads
    from lucor.gates.offgrid import bilinear
    g = env.corner.transition_grid
    s = g[len(g) // 2]
    return max(bilinear(g, table_loads(a, t, d.loads), np.asarray(getattr(a, t)).reshape(len(g), -1), s, load)
               for a in d.arcs for t in ("cell_rise", "cell_fall"))


def _input_stage_m(cell) -> int:
    return cell.sizes["m1"] if "m1" in cell.sizes else cell.sizes["m"]


def test_delay_falls_and_input_capacitance_rises_with_drive(characterised):
    env, data, _, _ = characterised
    ratios, caps = [], []
    for fam, drives in LADDER.items():
        ds = [data[f"lucor_{fam}_{k}"] for k in drives]
        load = ds[0].loads[-1]                    # x1's C_max: inside every drive's grid
        delays = [_worst_delay(env, d, load) for d in ds]
        cin = [np.mean([d.pin_cap[p][0] for p in d.cell.inputs]) for d in ds]
        print(f"{fam}: delay at {load:.4g} pF " + " ".join(f"x{k} {1e3 * v:.1f} ps" for k, v in zip(drives, delays))
              + "; input cap " + " ".join(f"x{k} {1e3 * c:.3f} fF" for k, c in zip(drives, cin)))
        for (ka, a), (kb, b) in zip(zip(drives, delays), list(zip(drives, delays))[1:]):
            ratios.append((b / a) ** (1 / np.log2(kb / ka)))          # per doubling
            assert b < DELAY_STEP ** np.log2(kb / ka) * a, (fam, delays)
        for d, c in zip(ds, cin):
            want = _input_stage_m(d.cell) / _input_stage_m(ds[0].cell)
            caps.append(c / cin[0] / want - 1)
            assert c / cin[0] == pytest.approx(want, rel=CAP_RATIO_RTOL), (d.cell.name, c, cin[0])
    record("drive ladder: delay ratio per doubling of drive at x1's C_max", ratios, f"< {DELAY_STEP:.0%}")
    record("drive ladder: input cap xk/x1 vs the input stage's m", caps, f"{CAP_RATIO_RTOL:.0%}")


def _yosys(script: str) -> str:
    p = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=300,
                       env=dict(os.environ, TMPDIR="/tmp"))
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout + p.stderr


def test_hilomap_maps_constants_onto_the_tie_cells(characterised, tmp_path):
    _, _, _, merged = characterised
    out = tmp_path / "ties.json"
    _yosys(f"read_liberty -lib {merged}; read_verilog {CASES / 'ties.v'}; synth -top ties; "
           f"hilomap -singleton -hicell lucor_tiehi_1 HI -locell lucor_tielo_1 LO; "
           f"abc -liberty {merged}; opt_clean; write_json {out}")
    mod = json.loads(out.read_text())["modules"]["ties"]
    types = [c["type"] for c in mod["cells"].values()]
    assert types.count("lucor_tiehi_1") == 1 and types.count("lucor_tielo_1") == 1, types
    assert all(t.startswith("lucor_") for t in types), types
    consts = [b for p in mod["ports"].values() for b in p["bits"] if isinstance(b, str)]
    assert not consts, f"ports still tied to constants: {consts}"
    drivers = {c["type"]: c["connections"][next(iter(c["connections"]))][0] for c in mod["cells"].values()
               if c["type"].startswith("lucor_tie")}
    bits = {n: p["bits"] for n, p in mod["ports"].items()}
    assert bits["one"] == [drivers["lucor_tiehi_1"]] and bits["zero"] == [drivers["lucor_tielo_1"]]
    # code = 4'b1010, LSB first
    assert bits["code"] == [drivers[t] for t in ("lucor_tielo_1", "lucor_tiehi_1")] * 2


def _tables(pin):
    for t in pin.get_groups("timing"):
        for kind in ("rise_transition", "fall_transition"):
            for g in t.get_groups(kind):
                yield (np.array(g.get_array("index_1")[0], float), np.array(g.get_array("index_2")[0], float),
                       np.array(g.get_array("values"), float))


def _worst_within(slews, loads, vals, mt: float, mc: float) -> float:
    """The largest value STA can read from a table at input transitions up
    to `mt` and loads up to `mc` (bilinear: at grid lines or the limits)."""
    from lucor.gates.offgrid import bilinear
    ss = [s for s in slews if s <= mt] + ([mt] if slews[0] < mt < slews[-1] else [])
    cs = [c for c in loads if c <= mc] + [mc]
    return max(bilinear(slews, loads, vals, s, c) for s in ss for c in cs)


def test_no_transition_within_max_capacitance_exceeds_max_transition(characterised):
    """Every output: every transition table, read as STA interpolates it at
    input transitions up to max_transition and loads up to max_capacitance,
    stays within max_transition; and max_capacitance is where the slowest
    table reaches it (within the written digits), or the load grid's C_max
    where none does (the tie cells, which have no table)."""
    env, data, paths, merged = characterised
    lib = parse_liberty(merged.read_text())
    margins, n_out = [], 0
    for c in lib.get_groups("cell"):
        name = str(c.args[0]).strip('"')
        for p in c.get_groups("pin"):
            if str(p["direction"]) != "output":
                continue
            mt, mc = float(p["max_transition"]), float(p["max_capacitance"])
            assert mt == env.corner.max_transition
            worst = max([_worst_within(s, ld, v, mt, mc) for s, ld, v in _tables(p)], default=0.0)
            assert worst <= mt * (1 + 1e-9), (name, worst, mt, mc)
            if mc < data[name].loads[-1] * (1 - 1e-5):
                margins.append(worst / mt - 1)
                assert worst >= mt * (1 - 1e-4), (name, worst, mc)     # max_capacitance is not too small
            n_out += 1
    assert n_out == len(paths)           # one output a written cell
    record("output transition at max_capacitance vs max_transition", margins, "<= 0")


def test_footprint_area_and_dont_use(characterised):
    from lucor.cells.area import row_site
    _, data, _, merged = characterised
    lib = parse_liberty(merged.read_text())
    site = row_site()
    foot, area, dont = {}, {}, set()
    for c in lib.get_groups("cell"):
        name = str(c.args[0]).strip('"')
        foot[name] = str(c["cell_footprint"]).strip('"')
        area[name] = float(c["area"])
        if str(c["dont_use"] or "") == "true":
            dont.add(name)
    assert dont == {"lucor_ennand_1"}
    # the ladder's drives the library holds (a drive its gates leave out is not written)
    ladder = {fam: [k for k in drives if f"lucor_{fam}_{k}" in foot] for fam, drives in LADDER.items()}
    for fam, drives in ladder.items():
        assert drives, fam
        assert {foot[f"lucor_{fam}_{k}"] for k in drives} == {fam}
        a = [area[f"lucor_{fam}_{k}"] for k in drives]
        assert a == sorted(a) and len(set(a)) == len(a), (fam, a)
    assert len(set(foot.values())) == len(foot) - sum(len(v) - 1 for v in ladder.values())
    for name, a in area.items():
        sites = a / (site.width * site.height)
        assert sites == pytest.approx(round(sites), abs=1e-3) and round(sites) >= 2, (name, a)


def test_provenance_comment_and_byte_identical_rebuild(characterised, tmp_path):
    """Each written Liberty names the Lucor commit, the kit and its model
    section, ngspice's version and the corner; writing again gives the same
    bytes (no date)."""
    from lucor.kit import combined_models, pdk_root
    from lucor.liberty.build import lucor_commit
    from lucor.liberty.cells import write_cell_libraries
    from lucor.sim.runner import ngspice_version
    env, data, paths, merged = characterised
    again = write_cell_libraries(env, {p.stem: data[p.stem] for p in paths}, tmp_path / "again")
    for a, b in zip(paths, again):
        assert a.read_bytes() == b.read_bytes(), a.name
    head = "\n".join(merged.read_text().splitlines()[:3])
    m = re.search(r"/\* Lucor commit (\S+); kit (\S+), models (\S+) section (\w+); (\S+); corner (\S+) \*/", head)
    assert m, head
    assert m.groups() == (lucor_commit(), str(pdk_root()), str(combined_models()), env.corner.model_section,
                          ngspice_version(), env.corner.name)
    assert re.fullmatch(r"[0-9a-f]{7,}(-dirty)?|not a git checkout", m.group(1))


REAL = ("counter4", "lfsr8", "alu4", "mux4", "fsm")


def test_real_designs_map_and_the_drives_picked_are_counted(characterised, tmp_path):
    """The real-logic designs (realdesign.py's Yosys script) and the adder map
    onto the merged library with Lucor cells only and no dont_use cell; the
    drives ABC picks are counted (measured at tt: ABC's area-driven mapping,
    with or without `-D`, picks x1 of every family -- sizing is a resizer's
    job, which cell_footprint lets swap drives)."""
    from collections import Counter
    from lucor.designs.realdesign import CASES_DIR, yosys_script
    _, data, _, merged = characterised
    picked = Counter()
    for top in REAL + ("adder4",):
        src = (CASES_DIR / f"{top}.v") if top in REAL else CASES / "adder4.v"
        out = tmp_path / f"{top}.json"
        _yosys(yosys_script(src, top, merged, out))
        types = [c["type"] for c in json.loads(out.read_text())["modules"][top]["cells"].values()]
        assert types and set(types) <= set(data), (top, sorted(set(types)))
        assert not [t for t in types if data[t].cell.dont_use], (top, types)
        picked.update(types)
    print("cells picked over the designs:", dict(sorted(picked.items())))
    drives = Counter(name.rsplit("_", 1)[1] for name in picked.elements())
    print("by drive:", dict(sorted(drives.items())))
    assert sum(drives.values()) == sum(picked.values()) > 200
