"""Small PNG plots for reports (Agg backend, never shown)."""
from __future__ import annotations

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def error_histograms(groups: dict, path, title: str, bound: float | None = None):
    """groups: label -> array of signed relative errors; one panel each."""
    n = len(groups)
    fig, axes = plt.subplots(1, n, figsize=(3.2 * n, 2.6), squeeze=False)
    for ax, (label, errs) in zip(axes[0], groups.items()):
        e = 100 * np.asarray(errs, dtype=float)
        ax.hist(e, bins=30, color="#3b6ea5")
        if bound:
            for b in (-100 * bound, 100 * bound):
                ax.axvline(b, color="#c0392b", lw=1, ls="--")
        ax.set_title(f"{label} (n={len(e)})", fontsize=9)
        ax.set_xlabel("signed error, %", fontsize=8)
        ax.tick_params(labelsize=7)
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
