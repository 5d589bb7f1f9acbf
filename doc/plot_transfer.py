"""Transfer curve and trimmed error of one trim run, for the datasheet (writes doc/transfer_tt.png)."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def main(log_path, png_path):
    with open(log_path) as log:
        lines = log.readlines()
    table, thresholds, first, second = measure.trim_run(lines, log_path)
    points = measure.trim_points(table, thresholds)
    errors = measure.trim_errors({t: (code, ideal) for t, (code, ideal, _) in points.items()}, first, second)
    temperatures = sorted(points)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(temperatures, [points[t][1] for t in temperatures], color="0.6", label="ideal code")
    upper.step(temperatures, [points[t][0] for t in temperatures], where="mid", color="C0", label="code")
    upper.set_ylabel("code")
    upper.set_ylim(0, 255)
    upper.grid(alpha=0.3)
    upper.legend(loc="upper left")
    lower.plot(temperatures, [errors[t] for t in temperatures], "o-", color="C1", markersize=3)
    lower.axhline(0, color="0.6", linewidth=0.8)
    lower.set_xlabel("temperature (C)")
    lower.set_ylabel(f"error after {first:g}/{second:g} C trim (C)")
    lower.grid(alpha=0.3)
    figure.suptitle("tustempsar transfer at tt, DC trim bench, extracted core")
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_transfer.py TRIM_RUN_LOG PNG")
    main(sys.argv[1], sys.argv[2])
