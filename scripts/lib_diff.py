"""Two sets of Liberty files of the same cells compared value by value: per
kind of value (delay and transition tables, constraint tables, power
tables, pin capacitances, leakage, other numbers), the count, how many
differ, and the largest relative difference with where it is.  A cell,
group or value in one set and not the other is reported as a mismatch.

    python3 scripts/lib_diff.py BEFORE_DIR AFTER_DIR [CELL.lib ...]

Exit status 1 if any value is in one set and not the other."""
from __future__ import annotations

import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lucor.liberty.read import _walk, as_number, describe, read, table_numbers  # noqa: E402

TIMING = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
CONSTRAINT = {"rise_constraint", "fall_constraint"}
POWER = {"rise_power", "fall_power"}


def kind_of(path, attr) -> str:
    g = path[-1].kind
    if attr in ("values",):
        if g in TIMING:
            return "timing"
        if g in CONSTRAINT:
            return "constraint"
        if g in POWER:
            return "power"
        if g.startswith("ocv_") or "sigma" in g:
            return "lvf"
        return g
    if attr.startswith("index_"):
        return "index"
    if "capacitance" in attr:
        return "capacitance"
    if attr == "value" and any(p.kind == "leakage_power" for p in path):
        return "leakage"
    return "other:" + attr


def values(path_file: Path) -> dict:
    lib = read(path_file)
    out, seen = {}, defaultdict(int)
    for path, a in _walk(lib.root):
        where = describe(path) + " / " + a.name
        seen[where] += 1
        key = f"{where} #{seen[where]}"
        if a.name == "values" or a.name.startswith("index_"):
            for r, c, v, _ in table_numbers(a, str(path_file)):
                out[(key, r, c)] = (kind_of(path, a.name), v)
        else:
            nums = [as_number(t) for t in a.values] if hasattr(a, "values") and a.values else []
            for i, v in enumerate(nums):
                if v is not None:
                    out[(key, i)] = (kind_of(path, a.name), v)
    return out


def main(before: str, after: str, names) -> int:
    b, a = Path(before), Path(after)
    files = names or sorted(p.name for p in b.glob("*.lib"))
    stats = defaultdict(lambda: [0, 0, 0.0, ""])
    missing = 0
    for name in files:
        vb, va = values(b / name), values(a / name)
        for k in sorted(set(vb) ^ set(va), key=str):
            print(f"only in {'before' if k in vb else 'after'}: {name} {k}")
            missing += 1
        for k in set(vb) & set(va):
            kind, x = vb[k]
            y = va[k][1]
            s = stats[kind]
            s[0] += 1
            if x != y:
                s[1] += 1
                r = abs(y - x) / max(abs(x), 1e-30)
                if r > s[2]:
                    s[2], s[3] = r, f"{name} {k[0]} [{', '.join(map(str, k[1:]))}]: {x:g} -> {y:g}"
    for kind in sorted(stats):
        n, d, r, where = stats[kind]
        print(f"{kind:24s} {n:7d} values, {d:6d} differ, largest {100 * r:.4g} %" + (f"  ({where})" if d else ""))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
