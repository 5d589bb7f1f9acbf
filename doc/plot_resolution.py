"""Resolution against the number of averaged conversions, from the model with the noise of one noise run at tt."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402

COUNTS = (1, 2, 4, 8, 16, 32, 64)


def main(folder, png_path):
    run, figures, rows = noise.read_run(folder)
    runs = noise.model_runs(run, rows, figures, noise.MODEL_BLOCKS * max(COUNTS))
    resolutions = [noise.resolution(runs, count) for count in COUNTS]
    for count, value in zip(COUNTS, resolutions):
        print(f"N = {count:2d}: {value:.3f} K rms")

    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    axis.loglog(COUNTS, resolutions, "o-", color="C0", label="model, tt")
    axis.loglog(COUNTS, [resolutions[0] / count ** 0.5 for count in COUNTS], color="0.6", linewidth=0.8,
                label="white noise alone, 1/sqrt(N)")
    axis.axhline(0.2, color="C3", linestyle="--", linewidth=0.8, label="0.2 K at N = 32")
    axis.set_xticks(COUNTS)
    axis.set_xticklabels([str(count) for count in COUNTS])
    axis.set_xlabel("conversions averaged, N")
    axis.set_yticks([0.1, 0.2, 0.4, 0.8])
    axis.set_yticklabels(["0.1", "0.2", "0.4", "0.8"])
    axis.minorticks_off()
    axis.set_ylabel("resolution (K rms)")
    axis.grid(alpha=0.3, which="both")
    axis.legend()
    axis.set_title("Model at tt, noise from .noise (estimate)")
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_resolution.py NOISE_RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
