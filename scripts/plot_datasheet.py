#!/usr/bin/env python3
"""Generates the datasheet plots in doc/img from the waveforms of the last sign-off run."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "welkin_rx" / "spec"
OUT = ROOT / "doc" / "img"
CORNERS = ["tt", "slow_cold", "fast_hot"]
UI = 2e-9
FIRST = 2e-9 + 127 * UI


def read_columns(path):
    """Read a wrdata file with a header line into two float lists."""
    if not path.is_file():
        sys.exit(f"plot: no data file {path}; run signoff run signoff/welkin_rx.toml first")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def transimpedance():
    """Plot the dark transimpedance at every corner."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, magnitude = read_columns(RUN / "ac" / corner / "ac_0.dat")
        axes.semilogx(frequency, magnitude, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Z| (dBOhm)")
    axes.set_ylim(50, 95)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("Differential transimpedance, dark, extracted core")
    figure.tight_layout()
    figure.savefig(OUT / "transimpedance.png")


def eye(corner):
    """Fold the second PRBS7 period into a two-UI eye."""
    times, values = read_columns(RUN / "prbs" / corner / "eye.dat")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    span = 2 * UI
    trace_t, trace_v = [], []
    for time, value in zip(times, values):
        if time < FIRST:
            continue
        phase = (time - FIRST) % span
        if trace_t and phase < trace_t[-1]:
            axes.plot(trace_t, trace_v, color="tab:blue", linewidth=0.5, alpha=0.5)
            trace_t, trace_v = [], []
        trace_t.append(phase)
        trace_v.append(value * 1e3)
    axes.plot(trace_t, trace_v, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.set_xlabel("time in two UI (s)")
    axes.set_ylabel("outp - outn (mV)")
    axes.grid(True, alpha=0.3)
    axes.set_title(f"PRBS7 eye at 500 Mb/s, {corner}, extracted core")
    figure.tight_layout()
    figure.savefig(OUT / f"eye_{corner}.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    print("plot: transimpedance")
    transimpedance()
    for corner in CORNERS:
        print(f"plot: eye at {corner}")
        eye(corner)
