#!/usr/bin/env python3
"""Phase noise by source from a model bench run folder"""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

LOW_HZ, HIGH_HZ = 1e4, 1e9


def find_budget(folder):
    """The one noise_budget.json under a run folder."""
    found = sorted(Path(folder).rglob("noise_budget.json"))
    if len(found) != 1:
        raise SystemExit(f"{folder} holds {len(found)} noise budgets, need exactly one")
    return found[0]


def sources(budget, frequency):
    """SSB phase noise (1/Hz) of each source at the output frequency."""
    f0, f_ref = budget["f0_hz"], budget["f_ref_hz"]
    curves = {}
    for node, values in budget["ring"]["nodes"].items():
        curves[f"ring node {node}, white"] = noise.phase_noise(f0, values["white_s"], 0.0,
                                                               frequency)
    curves["ring, flicker"] = noise.phase_noise(f0, 0.0, budget["ring_flicker_gain_s"], frequency)
    curves["gc_refbuf, each injected edge"] = np.full(
        frequency.size, noise.edge_phase_noise(f0, f_ref, budget["ref_jitter_s"]))
    return curves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of the model bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/img/phase_noise.png")
    args = parser.parse_args()

    # Read the budget
    path = find_budget(args.folder)
    print(f"reading {path}", flush=True)
    budget = json.loads(path.read_text())
    frequency = np.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), 121)
    curves = sources(budget, frequency)

    # Draw each source and the free-running total
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    total = np.zeros(frequency.size)
    for label, curve in curves.items():
        axes.semilogx(frequency, 10 * np.log10(curve), label=label, linewidth=1.2)
        if label.startswith("ring"):
            total += curve
    axes.semilogx(frequency, 10 * np.log10(total), "k--", label="ring, free running", linewidth=1)
    axes.axvspan(1e4, 1e8, color="0.93", zorder=0)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, estimate ({budget['corner']}, "
                   f"{budget['f0_hz'] / 1e9:.3f} GHz, band {budget['band']} fine {budget['fine']})",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    try:
        shown = path.resolve().relative_to(ROOT)
    except ValueError:
        shown = path
    note = ("Estimate from impulse sensitivity and .noise, ring without injection or loop; "
            f"from {shown.parent}")
    figure.text(0.01, 0.005, note, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
