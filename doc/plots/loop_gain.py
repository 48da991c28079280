# ==============================================================================
# loop_gain.py                Open-loop gain at N = 8 and 16 (PNG)
# ==============================================================================

import argparse
import pathlib
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from benches import model  # noqa: E402

DIVIDES = (8, 16)
FIGURE = re.compile(r"^n(\d+)_(band|code|vlock) = (\S+)$", re.MULTILINE)


def read_channels(path):
    """Band, code and lock voltage that the logic chose for each N in the model bench."""
    channels = {}
    for divide, name, value in FIGURE.findall(pathlib.Path(path).read_text()):
        channels.setdefault(int(divide), {})[name] = float(value)
    for divide in DIVIDES:
        if set(channels.get(divide, {})) != {"band", "code", "vlock"}:
            raise SystemExit(f"{path}: no band, code and vlock for N = {divide}")
    return channels


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="model bench folder with params.txt and command.log")
    parser.add_argument("--run", default="signoff sim model, tt", help="run named in the title")
    parser.add_argument("--output", default=str(HERE / "loop_gain.png"))
    args = parser.parse_args()

    folder = pathlib.Path(args.folder)
    params = model.read_params(folder / "params.txt")
    channels = read_channels(folder / "command.log")
    grid = np.logspace(4, 8, 400)

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.0, 4.6), dpi=100, sharex=True)
    for divide, style in zip(DIVIDES, ("-", "--")):
        chosen = channels[divide]
        band, code, vlock = int(chosen["band"]), int(chosen["code"]), chosen["vlock"]
        kvco = model.local_slope(params, band, vlock)
        current = code * model.unit_current(params, vlock)
        gain = model.open_loop(grid, current, kvco, divide, model.filter_values(params),
                               vco_pole=model.fitted_pole(params))
        loop = model.channel_loop(params, divide, band, code, vlock)
        label = (f"N = {divide}, band {band}, code {code}: "
                 f"{loop['bw_mhz']:.2f} MHz, {loop['pm_deg']:.1f} deg")
        magnitude.semilogx(grid, 20 * np.log10(np.abs(gain)), style, label=label)
        phase.semilogx(grid, np.degrees(np.unwrap(np.angle(gain))), style)

    magnitude.axhline(0, color="0.5", linewidth=0.5)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_title(f"open-loop gain, model ({args.run})", fontsize=9)
    magnitude.legend(fontsize=6, loc="lower left", title="bandwidth, margin less the sampling lag",
                     title_fontsize=6)
    phase.axhline(-180, color="0.5", linewidth=0.5)
    phase.set_ylabel("phase (deg), no sampling lag")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
