"""The 7x7 CLK->Q, GATE->Q and clear-arc decks of two versions of
lucor/characterise/sequential.py side by side: this checkout's and the file
at the path BEFORE (sequential.py of another checkout, e.g. of the commit
before the second edge was sampled), loaded as lucor.characterise.sequential_before beside
it (both use this checkout's combinational.py, runner and templates).  Both
run in one process on one deck pool of JOBS workers, threads side by side,
each on a fresh cache of its own under OUT, at the load grids this
checkout's load-grid rule finds (its own cache); every value the decks feed
(the NLDM tables, the clock's and the clear's charges and energies, pin
capacitances, the clock's and the clear's power) goes to OUT/result.json,
with each side's decks and ngspice analysis time (the 7x7 decks; the other
decks it ran).

    PYTHONPATH=. python3 scripts/second_edge_compare.py BEFORE OUT JOBS CELL..."""
import sys, json, threading, importlib.util, time
import numpy as np
from lucor.characterise.flow import make_env, load_grids, RunStats
from lucor.cells.table import get_cell
from lucor.kit import read_corner
from lucor.sim.pool import DeckPool
import lucor.characterise.sequential as after

spec = importlib.util.spec_from_file_location("lucor.characterise.sequential_before",
                                              sys.argv[1])
before = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = before
spec.loader.exec_module(before)

jobs = int(sys.argv[3])
cells = [get_cell(n) for n in sys.argv[4:]]
corner = read_corner("tt_025C_1v80")
root = sys.argv[2]
out = {}


def arr(x):
    if isinstance(x, dict):
        return {str(k): float(v) for k, v in x.items()}
    return [float(v) for v in np.asarray(x).ravel()]


def side(name, mod, ex, grids):
    cache = f"{root}/{name}_cache"
    env = make_env(corner, cache)
    rec, t7, rest = {}, {}, {}
    for cell in cells:
        loads, _ = grids[cell.name]
        st7, st = RunStats(), RunStats()
        t0 = time.perf_counter()
        clkq = mod.clk_to_q(env, loads, ex, cache, cell, st7)
        clear = clear_hi = None
        if mod.clear_pin(cell):
            clear = mod.clear_to_q(env, loads, ex, cache, cell, st7)
            clear_hi = mod.clear_to_q(env, loads, ex, cache, cell, st7, clock=1)
        w7 = time.perf_counter() - t0
        caps = mod.pin_capacitance(env, clkq, ex, cache, cell, st, clear)
        (cr, cf), (qr, qf) = mod.clock_power(env, loads, clkq, ex, cache, cell, st)
        r = {"cell_rise": arr(clkq.cell_rise), "cell_fall": arr(clkq.cell_fall),
             "rise_transition": arr(clkq.rise_transition), "fall_transition": arr(clkq.fall_transition),
             "clk_rise_charge": arr(clkq.clk_rise_charge), "clk_fall_charge": arr(clkq.clk_fall_charge),
             "e_q_rise": arr(clkq.e_q_rise), "e_q_fall": arr(clkq.e_q_fall),
             "caps": {k: list(map(float, v)) for k, v in caps.items()},
             "clk_power": arr(cr) + arr(cf), "q_power_rise": arr(qr), "q_power_fall": arr(qf)}
        for tag, c in (("clear", clear), ("clear_high", clear_hi)):
            if c is not None:
                r.update({f"{tag} cell_fall": arr(c.cell_fall), f"{tag} fall_transition": arr(c.fall_transition),
                          f"{tag} rise_charge": arr(c.rise_charge), f"{tag} fall_charge": arr(c.fall_charge),
                          f"{tag} e_assert": arr(c.e_assert)})
        if clear is not None:
            (rel, ass), qf2 = mod.clear_power(env, loads, clear, ex, cache, cell, st)
            r.update({"clear power": arr(rel) + arr(ass), "clear q_fall power": arr(qf2)})
        rec[cell.name] = r
        t7[cell.name] = dict(decks=st7.decks, sim=st7.sim_time, wall=w7)
        rest[cell.name] = dict(decks=st.decks, sim=st.sim_time)
        print(name, cell.name, t7[cell.name], rest[cell.name], flush=True)
    out[name] = dict(values=rec, decks7x7=t7, other=rest)


with DeckPool(jobs) as ex:
    genv = make_env(corner, f"{root}/grid_cache")
    gst = RunStats()
    grids = load_grids(genv, cells, ex, f"{root}/grid_cache", gst)
    print("grids", {k: v[0] for k, v in grids.items()}, "decks", gst.decks, "sim", round(gst.sim_time, 1), flush=True)
    th = [threading.Thread(target=side, args=(n, m, ex, grids)) for n, m in (("before", before), ("after", after))]
    for t in th:
        t.start()
    for t in th:
        t.join()
json.dump(out, open(f"{root}/result.json", "w"), indent=1)
