"""Trimmed error of every mismatch seed over temperature, from the trim runs of one signoff run."""
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def seed_errors(log_path):
    with open(log_path) as log:
        lines = log.readlines()
    table, thresholds, first, second = measure.trim_run(lines, log_path)
    points = measure.trim_points(table, thresholds)
    return measure.trim_errors({t: (code, ideal) for t, (code, ideal, _) in points.items()}, first, second)


def main(trim_folder, png_path):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        logs = sorted(glob.glob(os.path.join(trim_folder, f"{corner}_sample_*", "run.log")),
                      key=lambda path: int(re.search(r"_sample_(\d+)", path)[1]))
        if not logs:
            raise SystemExit(f"plot_trim.py: no trim runs of corner {corner} under {trim_folder}")
        for path in logs:
            errors = seed_errors(path)
            temperatures = sorted(errors)
            axis.plot(temperatures, [errors[t] for t in temperatures], color="C0", alpha=0.5, linewidth=0.8)
        for limit in (-2.0, 2.0):
            axis.axhline(limit, color="C3", linewidth=0.8, linestyle="--")
        axis.set_title(f"{corner}, {len(logs)} seeds")
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error after 0/60 C trim (C)")
    axes[0].set_ylim(-8, 8)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_trim.py TRIM_RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
