"""The one ngspice runner.

A `Deck` is the full text of a SPICE deck plus a name that says what it is
(cell, arc, points).  `run_decks` hashes every deck (deck text, the content
of every file it includes, and the simulator version), serves hits from a
cache outside the repository, and runs misses in ngspice batch mode through
whatever `concurrent.futures.Executor` it is handed.  Results come back from
`echo "LUCOR <key> <values...>"` lines written by the deck's control block
after `.meas`-style measurements; any missing or non-numeric value, any
non-zero exit, any convergence failure raises `SimulationError` naming the
deck.  Nothing here ever substitutes a default value.  Before a deck is
hashed its model include line is pointed at a copy holding only the device
families, bins and kit files the deck uses (lucor/sim/trim.py;
Deck.full_models keeps the full files, for the proof that no value moves).
"""
from __future__ import annotations

import concurrent.futures as cf
import hashlib
import importlib
import importlib.util
import math
import json
import os
import threading
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..errors import TemplateError
from ..kit import combined_models

TEMPLATES = Path(__file__).resolve().parent.parent / "decks" / "templates"

SPICEINIT = """* written by lucor: sky130 compatibility, one OpenMP thread per process
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Log lines that mean the run cannot be trusted, whatever the exit code.
_FATAL = [
    re.compile(p, re.I) for p in (
        r"timestep too small", r"singular matrix", r"gmin stepping failed",
        r"source stepping failed", r"no convergence", r"iteration limit reached",
        r"^\s*error[: ]", r"fatal", r"failed!", r"could not find", r"unknown subckt",
        r"cannot open", r"no such file")
]


class SimulationError(RuntimeError):
    """An ngspice run failed, did not converge, or a measurement failed."""

    def __init__(self, deck_name: str, message: str, deck_path: str = "", log_tail: str = ""):
        self.deck_name, self.deck_path, self.log_tail = deck_name, deck_path, log_tail
        self.message = message
        text = f"{deck_name}: {message}"
        if deck_path:
            text += f"\n  deck: {deck_path}"
        if log_tail:
            text += "\n  log tail:\n    " + "\n    ".join(log_tail.splitlines()[-15:])
        super().__init__(text)

    def __reduce__(self):   # survives a process pool
        return (SimulationError, (self.deck_name, self.message, self.deck_path, self.log_tail))


@dataclass(frozen=True)
class Deck:
    name: str                       # e.g. "lucor_nor2_1 A->Y (!B) 7x7"
    text: str
    expect: tuple = ()              # ((key, n_values), ...) every key must be echoed
    includes: tuple = ()            # extra files whose content enters the hash
    timeout: float = 900.0
    labels: tuple = ()              # ((key, "what the point is"), ...) for error messages
    # Optional measurement done in Python, in the worker, on the files the
    # deck wrote into its work folder: "module:function", called as
    # function(work_dir: Path, log: str) -> {key: [floats]}.  Its values are
    # checked like echoed ones (finite, every expected key, right count).
    measure: str = ""
    # Run with the model files as written (the kit's whole models_fet.spice)
    # instead of the trimmed copy (lucor.sim.trim): for the proof that
    # trimming moves no value (tests/test_trim.py, scripts/trim_audit.py).
    full_models: bool = False
    # Predicted ngspice seconds on one core (0: no prediction): the progress
    # line's time left weighs decks by it.  Not part of the cache key.
    cost: float = 0.0

    def describe(self, text: str) -> str:
        """Name the point a log line or key refers to (e.g. d1_p3 -> p3 = ...)."""
        for key, label in self.labels:
            if re.search(rf"\b\w*_?{re.escape(key)}\b", text):
                return f" [point {key}: {label}]"
        return ""


@dataclass
class Result:
    name: str
    values: dict = field(default_factory=dict)   # key -> list[float]
    sim_time: float = 0.0                         # ngspice's own analysis time (s)
    wall_time: float = 0.0
    cached: bool = False
    digest: str = ""

    def __getitem__(self, key):
        return self.values[key]


def default_cache_dir() -> Path:
    path = Path(os.environ.get("LUCOR_CACHE") or Path.home() / ".cache" / "lucor").absolute()
    path.mkdir(parents=True, exist_ok=True)
    return path


@lru_cache(maxsize=None)
def ngspice_version() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SimulationError("ngspice", "ngspice is not on PATH; Lucor needs ngspice (45 tested)")
    out = subprocess.run([exe, "-v"], capture_output=True, text=True, timeout=60).stdout
    m = re.search(r"ngspice-\S+", out)
    return m.group(0) if m else out.strip()


class ToolError(RuntimeError):
    """A program a command needs is not on PATH."""


def require_tools(names, what: str = "Lucor") -> None:
    """Fail at once, before any simulation, if a needed program is missing."""
    known = {"ngspice": "ngspice (45 tested)", "sta": "OpenSTA (sta)", "yosys": "Yosys (yosys)"}
    missing = [n for n in names if not shutil.which(n)]
    if missing:
        raise ToolError(f"{what} needs {', '.join(known.get(n, n) for n in missing)} on PATH; "
                        f"not found in PATH={os.environ.get('PATH', '')}")


@lru_cache(maxsize=None)
def _template_parts(name: str) -> tuple:
    """A template split once per process: literal, key, literal, key, ..."""
    return tuple(re.split(r"\{\{(\w+)\}\}", (TEMPLATES / name).read_text()))


def render_template(name: str, **values) -> str:
    """Fill `{{key}}` placeholders of a deck template file; every
    placeholder must be given and every value must be used."""
    parts = _template_parts(name)
    keys = parts[1::2]
    for key in keys:
        if key not in values:
            raise TemplateError(f"deck template {TEMPLATES / name}: no value for placeholder {{{{{key}}}}}")
    unused = set(values) - set(keys)
    if unused:
        raise TemplateError(f"deck template {TEMPLATES / name}: values not used: {sorted(unused)}")
    out = list(parts)
    out[1::2] = [str(values[k]) for k in keys]
    return "".join(out)


_ECHO = re.compile(r'^echo "LUCOR \S+ (.*)"$', re.M)
_DEFINED = re.compile(r"^(?:meas \w+|let) (\w+?)(?:_\{\{key\}\})?\s", re.M)
_SET = re.compile(r"^set (\w+) = \$&(\w+?)(?:_\{\{key\}\})?$", re.M)


@lru_cache(maxsize=None)
def echo_fields(name: str) -> tuple:
    """The measurement names a deck template echoes on its `LUCOR` line, in
    the order it echoes them: the one list both the deck and its Python
    reader follow (readers unpack a result with dict(zip(fields, values)),
    so a reordered echo cannot swap delay and slew)."""
    return echo_names((TEMPLATES / name).read_text(), str(TEMPLATES / name))


def echo_names(text: str, where: str) -> tuple:
    """echo_fields of a template's text.  Every echoed name must be a `meas`
    or `let` of the template (directly, or through a `set` shell variable),
    and no name may appear twice (TemplateError naming `where`)."""
    echoes = _ECHO.findall(text)
    if len(echoes) != 1:
        raise TemplateError(f"deck template {where}: {len(echoes)} LUCOR echo lines (want one)")
    defined, sets = set(_DEFINED.findall(text)), dict(_SET.findall(text))
    names = []
    for tok in echoes[0].split():
        m = re.fullmatch(r"\$&(\w+?)(?:_\{\{key\}\})?", tok) or re.fullmatch(r"\$(\w+)", tok)
        if m is None:
            raise TemplateError(f"deck template {where}: echoed token {tok!r} is not a measurement")
        names.append(sets.get(m.group(1), m.group(1)))
    missing = [n for n in names if n not in defined]
    if missing:
        raise TemplateError(f"deck template {where}: echoes {missing}, which no meas/let defines")
    if len(set(names)) != len(names):
        raise TemplateError(f"deck template {where}: a measurement echoed twice: {names}")
    return tuple(names)


# Model files Lucor writes (the per-section include, a Monte Carlo sample's
# seed file) are content-addressed: the name carries the hash of the text,
# with the cache's own folder written as <models> so a moved cache keeps its
# names.  A file is written once (atomically) and never rewritten, so what a
# deck's key covers and what ngspice reads cannot differ.
_MODEL_NAME = re.compile(r"/[^\s\"]*/models/([\w.+-]+\.[0-9a-f]{32}\.inc)\b")


def model_file(stem: str, text: str, cache: Path | None = None) -> Path:
    """`<cache>/models/<stem>.<hash>.inc` holding `text`; written if absent."""
    folder = Path(cache or default_cache_dir()) / "models"
    logical = text.replace(str(folder), "<models>")
    out = folder / f"{stem}.{hashlib.sha256(logical.encode()).hexdigest()[:32]}.inc"
    # A file naming other model files by path is rewritten if the cache was
    # moved (same logical text, the folder's new path; atomically, so a
    # reader sees the old or the new file).
    if out.exists() and (str(folder) not in text or out.read_text() == text):
        return out
    try:
        folder.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(dir=folder, prefix=f".{stem}.", suffix=".tmp")
        try:
            with os.fdopen(fd, "w") as f:
                f.write(text)
            os.replace(tmp, out)
        except BaseException:
            if os.path.exists(tmp):
                os.unlink(tmp)
            raise
    except OSError as e:
        raise SimulationError(f"models {stem}", f"cannot write the model include into the cache "
                                                f"{folder}: {e}") from None
    return out


def model_include(section: str, cache: Path | None = None, mismatch: bool = False) -> Path:
    """Write one `.include` file for a section of the kit's combined
    library: the section's own `.param` and `.include` lines, include paths
    made absolute.  No model text is copied; ngspice reads the kit's files in
    place.  Loads in ~0.2 s where `.lib ... tt` takes ~4 s."""
    lib = combined_models()
    lines, inside = [], False
    for raw in lib.read_text().splitlines():
        s = raw.strip()
        if re.match(rf"^\.lib\s+{re.escape(section)}\s*$", s, re.I):
            inside = True
            continue
        if inside and re.match(r"^\.endl\b", s, re.I):
            break
        if inside and s and not s.startswith("*"):
            m = re.match(r"^\.include\s+(\S+)", s, re.I)
            if m:
                lines.append(f".include {(lib.parent / m.group(1).strip(chr(34))).resolve()}")
            else:
                lines.append(s)
    if not inside or not lines:
        raise SimulationError(f"models {section}", f"section {section!r} not found in {lib}")
    text = f"* lucor: section {section} of {lib}, includes made absolute\n" + "\n".join(lines) + "\n"
    return model_file(section, text, cache)


_file_digests: dict = {}


def _file_digest(path: Path) -> str:
    st = path.stat()
    key = (str(path), st.st_mtime_ns, st.st_size)
    if key not in _file_digests:
        h = hashlib.sha256(path.read_bytes())
        _file_digests[key] = h.hexdigest()
    return _file_digests[key]


# `.include`/`.inc`/`.lib` (any case) and its file; only matches that begin
# a line count (see _include_paths).  No ^ anchor: the literal lead is searched fast.
_INCLUDE_RE = re.compile(r"\.(?:[iI][nN][cC](?:[lL][uU][dD][eE])?|[lL][iI][bB])[ \t]+\"?([^\s\"]+)")


def _include_paths(text: str) -> list:
    out = []
    for m in _INCLUDE_RE.finditer(text):
        start = text.rfind("\n", 0, m.start()) + 1
        if not text[start:m.start()].strip():
            out.append(Path(m.group(1)))
    return out
_file_includes: dict = {}


def _includes_of(path: Path) -> tuple:
    """Files `path` includes (absolute paths only), read once per version."""
    st = path.stat()
    key = (str(path), st.st_mtime_ns, st.st_size)
    if key not in _file_includes:
        text = path.read_text(errors="replace") if st.st_size < 5_000_000 else ""
        _file_includes[key] = tuple(_include_paths(text))
    return _file_includes[key]


def _included_files(text: str, seen=None) -> list:
    """Every file a deck includes, followed recursively."""
    seen = seen if seen is not None else []
    todo = _include_paths(text)
    while todo:
        p = todo.pop(0)
        if p.is_absolute() and p not in seen and p.is_file():
            seen.append(p)
            todo[:0] = _includes_of(p)
    return seen


def _hash_path(p: Path) -> str:
    """A path as it enters a key: Lucor's content-addressed model files by
    name alone (the cache's folder left out), every other file by path."""
    return _MODEL_NAME.sub(r"<models>/\1", str(p))


def deck_digest(deck: Deck) -> str:
    h = hashlib.sha256()
    h.update(ngspice_version().encode())
    h.update(SPICEINIT.encode())
    h.update(_MODEL_NAME.sub(r"<models>/\1", deck.text).encode())
    h.update(deck.measure.encode())
    if deck.measure:                  # the measuring code is part of the result
        spec = importlib.util.find_spec(deck.measure.split(":")[0])
        h.update(_file_digest(Path(spec.origin)).encode())
    for p in list(_included_files(deck.text)) + [Path(x) for x in deck.includes]:
        h.update(_hash_path(p).encode())
        if _hash_path(p) == str(p):   # a content-addressed file's name is its content
            h.update(_file_digest(p).encode())
    return h.hexdigest()


def parse_results(deck: Deck, log: str, measured: dict | None = None) -> dict:
    values: dict = {}
    for line in log.splitlines():
        if line.startswith("LUCOR "):
            parts = line.split()
            key, raw = parts[1], parts[2:]
            try:
                values[key] = [float(x) for x in raw]
            except ValueError:
                raise SimulationError(deck.name, f"measurement {key} is not numeric: {raw}") from None
    for key, vals in (measured or {}).items():
        values[key] = [float(x) for x in vals]
    for key, vals in values.items():
        if not all(math.isfinite(x) for x in vals):
            raise SimulationError(deck.name, f"measurement {key} is not finite: {vals}{deck.describe(key)}")
    for key, n in deck.expect:
        got = values.get(key)
        if got is None:
            raise SimulationError(deck.name, f"measurement {key} missing (simulation or .meas failed)"
                                             f"{deck.describe(key)}")
        if len(got) != n:
            raise SimulationError(deck.name, f"measurement {key}: {len(got)} of {n} values "
                                             f"(a .meas failed at this point){deck.describe(key)}")
    return values


def _payload_checksum(payload: dict) -> str:
    body = json.dumps({k: payload[k] for k in sorted(payload) if k != "checksum"}, sort_keys=True)
    return hashlib.sha256(body.encode()).hexdigest()


def _read_cache(path: Path, digest: str):
    try:
        payload = json.loads(path.read_text())
        if payload.get("digest") != digest or payload.get("checksum") != _payload_checksum(payload):
            return None
        return payload
    except (OSError, ValueError, TypeError, AttributeError):
        return None


def _cached_result(deck: Deck, digest: str, cache_dir: Path):
    """The cached Result of `deck`, or None.  An entry is re-validated: a
    truncated or non-finite entry (even with a good checksum) is not served."""
    entry = cache_dir / "results" / digest[:2] / f"{digest}.json"
    payload = _read_cache(entry, digest) if entry.exists() else None
    if payload is None:
        return None
    try:
        values = {k: [float(x) for x in v] for k, v in payload["values"].items()}
        sim_time = float(payload["sim_time"])
    except (TypeError, ValueError, AttributeError, KeyError):
        return None
    if any(not math.isfinite(x) for v in values.values() for x in v):
        return None
    for key, n in deck.expect:
        if len(values.get(key, [])) != n:
            return None
    return Result(deck.name, values, sim_time, 0.0, True, digest)


# What this worker is running now: the signal handler of a pool worker
# (lucor.sim.pool) kills the ngspice process and removes the files.
_RUNNING: dict = {"proc": None, "paths": []}


def terminate_running(signum=None, frame=None):
    """Kill the ngspice process this process runs, remove its partial
    files, and exit (a pool worker's SIGTERM handler)."""
    proc = _RUNNING.get("proc")
    if proc is not None and proc.poll() is None:
        try:
            proc.kill()
            proc.wait(timeout=2)
        except Exception:
            pass
    for path in _RUNNING.get("paths", []):
        shutil.rmtree(path, ignore_errors=True) if os.path.isdir(path) else \
            (os.path.exists(path) and os.unlink(path))
    os._exit(128 + (signum or 15))


def first_error(log: str) -> tuple:
    """(the first line of `log` that says the run failed, its context),
    skipping the banner and echoed results; ("", "") if there is none."""
    lines = log.splitlines()
    for i, line in enumerate(lines):
        if line.startswith("LUCOR ") or line.startswith("**"):
            continue
        if any(p.search(line) for p in _FATAL):
            return line.strip(), "\n".join(lines[max(0, i - 3):i + 12])
    return "", ""


def _work_folder(deck: Deck, digest: str, cache_dir: Path) -> Path:
    """A folder of its own per run, holding the deck and Lucor's .spiceinit:
    the same deck may be asked for by two threads at once (e.g. two searches
    sharing a point); kept on failure."""
    try:
        (cache_dir / "work").mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix=f"{digest[:16]}-", dir=cache_dir / "work"))
        _RUNNING["paths"] = [str(work)]
        (work / ".spiceinit").write_text(SPICEINIT)
        (work / "deck.sp").write_text(deck.text)
    except OSError as e:
        raise SimulationError(deck.name, f"cannot write into the simulation cache {cache_dir} "
                                         f"(read-only? set LUCOR_CACHE): {e}") from None
    return work


def _run_ngspice(deck: Deck, exe: str, work: Path) -> tuple:
    """Run ngspice in batch on work/deck.sp: (log text, wall seconds).  A
    non-zero exit or a fatal line in the log raises, naming its first line."""
    deck_path, log_path = work / "deck.sp", work / "deck.log"
    t0 = time.perf_counter()
    try:
        proc = subprocess.Popen([exe, "-b", "-o", str(log_path), str(deck_path)], cwd=work,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
        _RUNNING["proc"] = proc
        try:
            out, err = proc.communicate(timeout=deck.timeout)
        except subprocess.TimeoutExpired:
            proc.kill()
            proc.communicate()
            raise SimulationError(deck.name, f"ngspice timed out after {deck.timeout} s",
                                  str(deck_path)) from None
    finally:
        _RUNNING["proc"] = None
    wall = time.perf_counter() - t0
    log = (log_path.read_text(errors="replace") if log_path.exists() else "") + out + err
    line, context = first_error(log)
    if proc.returncode != 0:
        raise SimulationError(deck.name, f"ngspice exited with {proc.returncode}"
                                         + (f": {line}{deck.describe(line)}" if line else ""),
                              str(deck_path), context or log)
    if line:
        raise SimulationError(deck.name, f"ngspice reported: {line}{deck.describe(line)}",
                              str(deck_path), context)
    return log, wall


def _measure(deck: Deck, work: Path, log: str) -> dict:
    """The deck's values: its echoed LUCOR lines, plus what its Python
    measurement (deck.measure, "module:function") reads from the run."""
    measured = None
    if deck.measure:
        mod, fn = deck.measure.split(":")
        try:
            measured = getattr(importlib.import_module(mod), fn)(work, log)
        except SimulationError:
            raise
        except Exception as exc:       # a measurement that failed names the deck
            raise SimulationError(deck.name, f"measurement {deck.measure} failed: {exc}",
                                  str(work / "deck.sp"), log) from None
    return parse_results(deck, log, measured)


def _store(deck: Deck, digest: str, cache_dir: Path, values: dict, sim_time: float) -> None:
    """Write the result entry atomically (temporary file, then rename)."""
    payload = {"digest": digest, "name": deck.name, "values": values, "sim_time": sim_time}
    payload["checksum"] = _payload_checksum(payload)
    entry = cache_dir / "results" / digest[:2] / f"{digest}.json"
    tmp = None
    try:
        entry.parent.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(dir=entry.parent, suffix=".tmp")
        _RUNNING["paths"].append(tmp)
        with os.fdopen(fd, "w") as f:
            json.dump(payload, f)
        os.replace(tmp, entry)
    except OSError as e:
        raise SimulationError(deck.name, f"cannot write its result into the simulation cache "
                                         f"{cache_dir} (read-only? set LUCOR_CACHE): {e}") from None
    finally:
        if tmp and os.path.exists(tmp):
            os.unlink(tmp)
        _RUNNING["paths"] = []


def run_deck_cached(deck: Deck, digest: str | None, cache: str) -> Result:
    """Worker: serve `deck` from the cache or run it.  Top-level so a
    process pool (or a dask/Ray executor) can pickle it.  With `digest`
    None the key is computed here, in the worker (in parallel)."""
    from .trim import trim_deck
    cache_dir = Path(cache)
    deck = trim_deck(deck)          # the model include line: only the families, bins and files used
    digest = digest or deck_digest(deck)
    hit = _cached_result(deck, digest, cache_dir)
    if hit is not None:
        return hit
    exe = shutil.which("ngspice")
    if not exe:
        raise SimulationError(deck.name, "ngspice is not on PATH")
    work = _work_folder(deck, digest, cache_dir)
    log, wall = _run_ngspice(deck, exe, work)
    values = _measure(deck, work, log)
    # ngspice's "Total analysis time" is cumulative over the session: keep the last
    times = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    sim_time = float(times[-1]) if times else 0.0
    _store(deck, digest, cache_dir, values, sim_time)
    shutil.rmtree(work, ignore_errors=True)
    return Result(deck.name, values, sim_time, wall, False, digest)


# Decks this process has asked for (summaries print them; threads share it).
TOTALS = {"decks": 0, "simulated": 0, "sim_time": 0.0,
          "sim_time_all": 0.0}     # ngspice time of every deck asked for, cached ones as recorded
_TOTALS_LOCK = threading.Lock()


def run_decks(decks, executor: cf.Executor | None = None, cache: Path | None = None) -> list:
    """Run decks (cache first) through `executor`; results in deck order.
    With no executor, a local process pool of one worker per core is used."""
    from . import progress
    decks = list(decks)
    cache = Path(cache or default_cache_dir())
    own = executor is None
    if own:
        from .pool import DeckPool
        executor = DeckPool()
    try:
        futures = [executor.submit(run_deck_cached, d, None, str(cache)) for d in decks]
        progress.track(futures, [d.cost for d in decks], getattr(executor, "_max_workers", 1))
        results = []
        for fut in futures:
            results.append(fut.result())
        with _TOTALS_LOCK:
            TOTALS["decks"] += len(results)
            TOTALS["simulated"] += sum(not r.cached for r in results)
            TOTALS["sim_time"] += sum(r.sim_time for r in results if not r.cached)
            TOTALS["sim_time_all"] += sum(r.sim_time for r in results)
        return results
    finally:
        if own:
            executor.shutdown(wait=True, cancel_futures=True)
