# ==============================================================================
# lock.py                     Lock transient plot of the loop bench
# ==============================================================================

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402


TITLES = {
    "settling": "Loop bench, settling run (behavioural vco and divider)",
    "full":     "Whole transistor loop run (schematic)",
}


def main(table_path, image_path, corner, run):
    if run not in TITLES:
        raise SystemExit(f"run must be one of: {', '.join(TITLES)}")
    with open(table_path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"{table_path}: no cycles")
    time = [float(row["time_ns"]) / 1e3 for row in rows]
    error = [float(row["phase_error_ps"]) for row in rows]
    vctrl = [float(row["vctrl_v"]) for row in rows]

    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot(time, error, marker=".", linewidth=0.8)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"{TITLES[run]}, {corner}, N = 16, 800 MHz\n"
                    "divclk minus refclk at each reference edge", fontsize=9)
    lower.plot(time, vctrl, marker=".", linewidth=0.8, color="tab:red")
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: lock.py LOCK_CSV IMAGE CORNER settling|full")
    main(*sys.argv[1:])
