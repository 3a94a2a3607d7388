"""No silent wrong result: content-addressed model includes,
non-finite measurements, a clean stop on SIGINT/SIGTERM, errors that name
their cause, statistics, progress."""
from __future__ import annotations

import concurrent.futures as cf
import io
import json
import os
import shlex
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from lucor.cells.table import CELLS, Cell, render_netlist
from lucor.characterise.combinational import FIELDS, arc_deck
from lucor.characterise.common import SimEnv, combinational_arcs
from lucor.kit import combined_models, pdk_root
from lucor.sim import runner
from lucor.sim.runner import Deck, Result, SimulationError, model_include, run_decks

ROOT = Path(__file__).resolve().parent.parent
INV = combinational_arcs(CELLS["lucor_inv_1"])[0]
POINT = [(0.122, 0.005)]


def _fake_kit(tmp: Path) -> Path:
    """A kit beside the real one whose combined library's `tt` section holds
    the `ss` section's lines: every other file is a symlink into $PDK_ROOT,
    the one changed library a file in `tmp` (no kit file in the repository)."""
    real = pdk_root()
    root = tmp / "pdk"
    kit = root / real.name
    comb = kit / "libs.tech" / "combined"
    comb.mkdir(parents=True)
    (kit / "libs.ref").symlink_to(real / "libs.ref")
    lib = combined_models()
    for entry in lib.parent.iterdir():
        if entry.name != lib.name:
            (comb / entry.name).symlink_to(entry)
    lines = lib.read_text().splitlines()

    def body(section):
        i = lines.index(f".lib {section}")
        j = next(k for k in range(i, len(lines)) if lines[k].startswith(".endl"))
        return i, j, lines[i + 1:j]
    i, j, _ = body("tt")
    _, _, ss = body("ss")
    (comb / lib.name).write_text("\n".join(lines[:i + 1] + ss + lines[j:]) + "\n")
    return root


def test_two_kits_share_one_cache_and_a_moved_cache_stays_warm(executor, tmp_path, monkeypatch):
    cache = tmp_path / "cache"
    from lucor.characterise.flow import make_env
    real = make_env(cache=cache)
    ss = SimEnv(real.corner, str(model_include("ss", cache)))
    monkeypatch.setenv("PDK_ROOT", str(_fake_kit(tmp_path)))
    other = make_env(cache=cache)                 # the other kit's tt: the real ss lines
    monkeypatch.undo()
    decks = {k: arc_deck(s, INV, POINT, tag="two kits") for k, s in
             (("tt", real), ("other", other), ("ss", ss))}
    out = {}

    def run(keys):                                  # two runs at once, one cache
        for k, r in zip(keys, run_decks([decks[k] for k in keys], executor, cache)):
            out[k] = dict(zip(FIELDS, r["p0"]))
    threads = [threading.Thread(target=run, args=(ks,)) for ks in (("tt",), ("other", "ss"))]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert out["other"] == out["ss"], "the copied kit's tt section is the real ss section"
    assert other.models != real.models and Path(real.models).exists()
    assert out["ss"]["d1"] > 1.05 * out["tt"]["d1"], (out["tt"]["d1"], out["ss"]["d1"])
    # moved: same names in the new place, every key unchanged, nothing simulated
    moved = tmp_path / "moved"
    shutil.move(str(cache), str(moved))
    again = make_env(cache=moved)
    assert Path(again.models).name == Path(real.models).name
    (res,) = run_decks([arc_deck(again, INV, POINT, tag="two kits")], executor, moved)
    assert res.cached and dict(zip(FIELDS, res["p0"])) == out["tt"]


def _echo_deck(name: str, echoed: str) -> Deck:
    text = f"* {name}\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"LUCOR x {echoed}\"\n.endc\n.end\n"
    return Deck(name, text, expect=(("x", 2),))


@pytest.mark.parametrize("bad", ["inf", "nan", "-inf"])
def test_non_finite_measurement_is_named_and_never_cached(tmp_path, executor, bad):
    deck = _echo_deck(f"lucor_test non-finite {bad}", f"1 {bad}")
    with pytest.raises(SimulationError) as e:
        run_decks([deck], executor, tmp_path)
    assert deck.name in str(e.value) and "measurement x" in str(e.value) and "not finite" in str(e.value)
    assert not list(tmp_path.glob("results/**/*.json"))
    # an entry with a good checksum but a non-finite value (an older Lucor's) is not served
    good = _echo_deck(f"lucor_test finite {bad}", "1 2")
    (first,) = run_decks([good], executor, tmp_path)
    entry = next((tmp_path / "results").rglob("*.json"))
    payload = json.loads(entry.read_text())
    payload["values"]["x"][1] = float(bad)
    payload["checksum"] = runner._payload_checksum(payload)
    entry.write_text(json.dumps(payload))
    (again,) = run_decks([good], executor, tmp_path)
    assert not again.cached and again.values == first.values


def _session(sid: int) -> list:
    """(pid, command) of every live process of session `sid`."""
    found = []
    for d in Path("/proc").iterdir():
        if d.name.isdigit():
            try:
                stat = (d / "stat").read_text()
                fields = stat[stat.rindex(")") + 2:].split()
                if int(fields[3]) == sid and fields[0] != "Z":
                    found.append((int(d.name), (d / "cmdline").read_bytes().replace(b"\0", b" ").decode()))
            except (OSError, ValueError):
                pass
    return found


@pytest.mark.parametrize("sig", [signal.SIGINT, signal.SIGTERM])
def test_signal_to_the_parent_stops_everything(tmp_path, sig):
    """SIGINT / SIGTERM to the parent alone (not its group): within 5 s no
    ngspice and no worker is left, and no partial file."""
    cache, out = tmp_path / "cache", tmp_path / "out"
    cache.mkdir()
    proc = subprocess.Popen([sys.executable, "-m", "lucor.cli", "lib", "--corner", "tt_025C_1v80",
                             "--jobs", "2", "--out", str(out), "lucor_inv_1"], cwd=ROOT,
                            env=dict(os.environ, LUCOR_CACHE=str(cache)), start_new_session=True,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        deadline = time.monotonic() + 60
        while not any("ngspice" in c for _, c in _session(proc.pid)):
            assert proc.poll() is None and time.monotonic() < deadline, "no ngspice started"
            time.sleep(0.05)
        time.sleep(0.5)
        os.kill(proc.pid, sig)
        t0 = time.monotonic()
        while _session(proc.pid) and time.monotonic() - t0 < 5:
            time.sleep(0.05)
        left = _session(proc.pid)
        assert not left, f"{len(left)} processes left 5 s after {sig.name}: {left}"
        assert proc.wait(1) == 128 + sig
    finally:
        for pid, _ in _session(proc.pid):
            os.kill(pid, signal.SIGKILL)
        proc.communicate()
    assert not out.exists() or not list(out.iterdir()), list(out.iterdir())
    assert not [p for p in cache.rglob("*") if p.suffix == ".tmp" or ".tmp" in p.name]
    assert not (cache / "work").exists() or not list((cache / "work").iterdir())


def test_netlist_error_names_the_error_line(tmp_path, executor):
    text = "* syntax\nV1 a 0 1\nR1 a 0 1k\nXfoo a b nosuch_cell\n.control\nop\necho \"LUCOR x 1\"\n.endc\n.end\n"
    with pytest.raises(SimulationError) as e:
        run_decks([Deck("lucor_test syntax error", text, expect=(("x", 1),))], executor, tmp_path)
    assert "lucor_test syntax error" in str(e.value)
    assert "unknown subckt" in e.value.message and "nosuch_cell" in e.value.message


def test_unknown_placeholder_is_a_named_error():
    from lucor.errors import TemplateError
    inv = CELLS["lucor_inv_1"]
    short = Cell("lucor_test_inv", inv.template, inv.pins, {k: v for k, v in inv.sizes.items() if k != "wp"})
    with pytest.raises(TemplateError) as e:
        render_netlist(short)
    assert type(e.value) is not KeyError
    assert "inv.spice" in str(e.value) and "{wp}" in str(e.value) and "lucor_test_inv" in str(e.value)
    with pytest.raises(TemplateError, match=r"tran_arc\.sp.*\{\{\w+\}\}"):
        runner.render_template("tran_arc.sp", title="x")


def test_read_only_cache_is_a_named_error(tmp_path):
    """Root writes anywhere, so as root the probe runs without the
    DAC-override capabilities (capsh)."""
    ro = tmp_path / "ro"
    ro.mkdir()
    ro.chmod(0o555)
    script = ("import sys; sys.path.insert(0, sys.argv[1]);"
              "from lucor.sim.runner import Deck, run_decks;"
              "t = '* ro\\nV1 a 0 1\\nR1 a 0 1k\\n.control\\nop\\necho \"LUCOR x 1\"\\n.endc\\n.end\\n';"
              "run_decks([Deck('lucor_test read-only deck', t, expect=(('x', 1),))], cache=sys.argv[2])")
    cmd = [sys.executable, "-c", script, str(ROOT), str(ro)]
    if os.geteuid() == 0:
        if shutil.which("capsh"):
            cmd = ["capsh", "--drop=cap_dac_override,cap_dac_read_search", "--", "-c", shlex.join(cmd)]
        else:       # no capsh: the file system's refusal, as the OS reports it to a non-root user
            cmd[2] = ("import builtins, errno, os, sys; _mkdir = os.mkdir\n"
                      "def mkdir(p, *a, **k):\n"
                      "    if str(p).startswith(sys.argv[2]): raise PermissionError(errno.EACCES, 'Permission denied', str(p))\n"
                      "    return _mkdir(p, *a, **k)\n"
                      "os.mkdir = mkdir\n") + script
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    assert p.returncode != 0
    last = p.stderr.strip().splitlines()[-1]
    assert last.startswith("lucor.sim.runner.SimulationError"), p.stderr
    assert "lucor_test read-only deck" in last and str(ro) in last and "read-only" in last


def test_missing_sta_is_reported_before_any_simulation(tmp_path):
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (bin_ / "python3").symlink_to(sys.executable)
    (bin_ / "ngspice").symlink_to(shutil.which("ngspice"))
    cache = tmp_path / "cache"
    p = subprocess.Popen([str(bin_ / "python3"), "-m", "lucor.cli", "offgrid", "--jobs", "1",
                          "--libs", str(tmp_path / "x.lib"), "--report", str(tmp_path / "r.md")],
                         cwd=ROOT, env=dict(os.environ, PATH=str(bin_), LUCOR_CACHE=str(cache)),
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        _, err = p.communicate(timeout=30)
    except subprocess.TimeoutExpired:
        os.killpg(p.pid, signal.SIGKILL)
        p.communicate()
        pytest.fail("offgrid without sta ran on for 30 s")
    assert p.returncode != 0 and "OpenSTA (sta)" in err and "PATH" in err, err
    assert not list(cache.glob("results/**/*.json")), "simulated before finding sta missing"


def test_run_stats_keep_cached_time_apart():
    from lucor.characterise.flow import RunStats
    st = RunStats()
    st.add([Result("a", {}, 5.0, 0.0, True), Result("b", {}, 2.0, 2.5, False)])
    assert (st.decks, st.cached, st.sim_time, st.cached_time) == (2, 1, 2.0, 5.0)


def test_make_passes_jobs():
    p = subprocess.run(["make", "-n", "-B", "lib", "JOBS=2"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert any("lucor.cli lib" in ln and "--jobs 2" in ln for ln in p.stdout.splitlines()), p.stdout


def _futures(cached):
    out = []
    for c in cached:
        f = cf.Future()
        out.append((f, Result("d", {}, 1.0, 0.0, c)))
    return out


@pytest.mark.parametrize("tty", [False, True])
def test_progress_shows_done_total_cached_and_time_left(tty):
    from lucor.sim import progress

    class Stream(io.StringIO):
        def isatty(self):
            return tty
    s = Stream()
    progress.enable(s)
    try:
        progress.stage("lib: arcs")
        pairs = _futures([True, False, False, False])
        progress.track([f for f, _ in pairs])
        for f, r in pairs[:2]:
            f.set_result(r)
        progress._show(force=True)
        mid = s.getvalue()
        for f, r in pairs[2:]:
            f.set_result(r)
        progress.finish()
    finally:
        progress.disable()
    assert "lib: arcs: 2/4 decks, 1 cached" in mid and "s left" in mid
    assert "lib: arcs: 4/4 decks, 1 cached" in s.getvalue()
    assert ("\r" in s.getvalue()) is tty


class _Clock:
    """A clock the test moves by hand (progress.enable(clock=...))."""
    def __init__(self):
        self.t = 1000.0

    def __call__(self):
        return self.t


def test_progress_heartbeat_prints_at_least_every_minute_while_decks_are_out():
    from lucor.sim import progress
    # the heartbeat thread polls every HEARTBEAT_POLL_S: a line within a minute
    assert progress.HEARTBEAT_S + progress.HEARTBEAT_POLL_S <= 60 and progress.HEARTBEAT_S == 30
    s, clock = io.StringIO(), _Clock()
    progress.enable(s, clock=clock, beat=False)
    try:
        progress.stage("lib: variation (LVF)")
        pairs = _futures([False, False])
        progress.track([f for f, _ in pairs])
        clock.t += progress.HEARTBEAT_S - 1
        assert not progress.heartbeat() and s.getvalue() == ""
        clock.t += 1
        assert progress.heartbeat()
        assert s.getvalue().splitlines() == ["lib: variation (LVF): 0/2 decks, 0 cached, 30 s, time left unknown"]
        clock.t += progress.HEARTBEAT_S / 2
        assert not progress.heartbeat()             # the last line is 15 s old
        clock.t += progress.HEARTBEAT_S / 2
        assert progress.heartbeat()
        clock.t += 20
        pairs[0][0].set_result(pairs[0][1])        # a deck finishes: its line (15 s rule) resets the beat
        assert s.getvalue().splitlines()[-1].startswith("lib: variation (LVF): 1/2 decks")
        clock.t += progress.HEARTBEAT_S - 1
        assert not progress.heartbeat()
        clock.t += 1
        assert progress.heartbeat()
        pairs[1][0].set_result(pairs[1][1])
        clock.t += 10 * progress.HEARTBEAT_S
        n = len(s.getvalue().splitlines())
        assert not progress.heartbeat()             # nothing outstanding: quiet
        assert len(s.getvalue().splitlines()) == n
    finally:
        progress.disable()


def test_progress_time_left_weighs_decks_by_their_cost():
    """Decks with a predicted cost (LVF): the prediction spread over the
    workers, never less than the longest deck still out, scaled by what the
    finished decks took per predicted second; without costs, the count
    rule (elapsed / simulated x left)."""
    from lucor.sim import progress
    s, clock = io.StringIO(), _Clock()
    progress.enable(s, clock=clock, beat=False)
    try:
        progress.stage("lvf")
        fs = [cf.Future() for _ in range(4)]
        progress.track(fs, costs=[100.0, 100.0, 40.0, 20.0], workers=2)
        progress._show(force=True)
        assert s.getvalue().splitlines()[-1].endswith("~130 s left")     # (100+100+40+20) / 2
        clock.t += 400
        fs[0].set_result(Result("d", {}, 190.0, 200.0, False))           # took x2 its prediction
        progress._show(force=True)
        assert s.getvalue().splitlines()[-1].endswith("~200 s left")     # max(160 / 2, 100) x 2
        fs[1].set_result(Result("d", {}, 190.0, 200.0, False))
        fs[2].set_result(Result("d", {}, 0.0, 0.0, True))                # cached: no rate from it
        progress._show(force=True)
        assert s.getvalue().splitlines()[-1].endswith("~40 s left")      # the last deck, 20 x 2
    finally:
        progress.disable()
    st = dict(total=10, done=4, cached=2, pending={i: 0.0 for i in range(6)}, spent=0.0, priced_done=0.0,
              workers=8)
    assert progress.time_left(st, 100.0) == 300.0                       # 100 s / 2 simulated x 6 left
    st["pending"][0] = 5.0                                               # a deck without a cost: count rule
    assert progress.time_left(st, 100.0) == 300.0
    assert progress.time_left(dict(st, done=2, cached=2), 100.0) is None


def _stamp_when(path: str = "") -> int:
    """Pool worker: wait until `path` exists (if given), then say when it ran."""
    while path and not os.path.exists(path):
        time.sleep(0.01)
    return time.monotonic_ns()


def test_pool_hands_urgent_work_out_before_queued_bulk_work(tmp_path):
    """A DeckPool of one worker busy with a first item: of what is queued
    meanwhile, the URGENT items run first (first come first served among
    them), then the BULK ones in order; a view is an executor of its own,
    and a cancelled queued item never runs."""
    from lucor.sim.pool import DeckPool, urgent
    gate = tmp_path / "gate"
    with DeckPool(1) as pool:
        first = pool.submit(_stamp_when, str(gate))
        while not first.running():              # handed to the worker (it waits for the gate)
            time.sleep(0.001)
        bulk = [pool.submit(_stamp_when) for _ in range(3)]
        dropped = pool.submit(_stamp_when)
        hot = urgent(pool)
        assert urgent(hot)._max_workers == hot._max_workers == 1 and urgent(None) is None
        fast = [hot.submit(_stamp_when) for _ in range(2)]
        assert dropped.cancel()
        gate.touch()
        stamps = [f.result(timeout=60) for f in [first] + fast + bulk]
    assert stamps == sorted(stamps), stamps
    assert dropped.cancelled()
