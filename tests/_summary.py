"""Registries for the end-of-run summary (see conftest.pytest_terminal_summary)."""
from __future__ import annotations

import time

import numpy as np

T0 = time.perf_counter()
SUMMARY: list = []       # (check, values, worst, median, bound)
FAULTS: list = []        # (fault, where caught, size)


def record(check: str, errors, bound: str):
    """Signed relative errors of one check (fractions)."""
    e = np.abs(np.asarray(list(errors), dtype=float))
    SUMMARY.append((check, len(e), float(e.max()) if len(e) else float("nan"),
                    float(np.median(e)) if len(e) else float("nan"), bound))


def record_fault(fault: str, where: str, size: str):
    FAULTS.append((fault, where, size))
