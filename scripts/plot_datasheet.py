#!/usr/bin/env python3
"""Generates the datasheet plots in doc/img from the waveforms of the last sign-off run.

Reads build/signoff/welkin_rx/spec, which `signoff run signoff/welkin_rx.toml` (or `make check`)
leaves: the ac, prbs, stab, supply and overload benches' waveforms and the model bench's transistor and model runs.
Give the run as the argument, for example "make check on commit 0123abc"; every plot names it.
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "welkin_rx" / "spec"
OUT = ROOT / "doc" / "img"
CORNERS = ["tt", "slow_cold", "fast_hot", "ff_hot_high"]
UI = 2e-9
FIRST = 2e-9 + 127 * UI


def read_columns(path):
    """Read a wrdata file with a header line into two float lists."""
    if not path.is_file():
        sys.exit(f"plot: no data file {path}; run signoff run signoff/welkin_rx.toml first")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def finish(figure, axes, name, xlabel, ylabel, title, legend=True, grid="major"):
    """Label, grid and save one plot as doc/img/NAME.png, with the run that made it."""
    figure.text(0.99, 0.01, f"run: {RUN_LABEL}", fontsize=6, color="0.4", ha="right", va="bottom")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which=grid, alpha=0.3)
    if legend:
        axes.legend(fontsize=7, ncol=2)
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(OUT / f"{name}.png")


def transimpedance():
    """Plot the dark transimpedance at every corner, with the model fitted at each."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for number, corner in enumerate(CORNERS):
        colour = f"C{number}"
        frequency, magnitude = read_columns(RUN / "ac" / corner / "ac_0.dat")
        axes.semilogx(frequency, magnitude, color=colour, label=f"{corner}, extracted core")
        frequency, magnitude = read_columns(RUN / "model" / corner / "model_ac.dat")
        axes.semilogx(frequency, magnitude, color=colour, linestyle="--", linewidth=0.9,
                      label=f"{corner}, model")
    axes.set_ylim(50, 95)
    finish(figure, axes, "transimpedance", "frequency (Hz)", "|Z| (dBOhm)",
           "Differential transimpedance, dark", grid="both")


def eye(corner, bench="prbs", data="eye.dat", name=None, title=None):
    """Fold the second PRBS7 period into a two-UI eye."""
    times, values = read_columns(RUN / bench / corner / data)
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
    finish(figure, axes, name or f"eye_{corner}", "time in two UI (s)", "outp - outn (mV)",
           title or f"PRBS7 eye at 500 Mb/s, {corner}, extracted core", legend=False)


def both_modes():
    """Plot the dark transimpedance in the high-gain and the low-gain mode at every corner."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for number, corner in enumerate(CORNERS):
        colour = f"C{number}"
        for data, style, mode in (("ac_0.dat", "-", "high gain"), ("ac_lo_0.dat", "--", "low gain")):
            frequency, magnitude = read_columns(RUN / "ac" / corner / data)
            axes.semilogx(frequency, magnitude, color=colour, linestyle=style, linewidth=0.9,
                          label=f"{corner}, {mode}")
    axes.set_ylim(40, 95)
    finish(figure, axes, "transimpedance_modes", "frequency (Hz)", "|Z| (dBOhm)",
           "Differential transimpedance in both modes, dark, extracted core", grid="both")


def supply_rejection():
    """Plot the differential output over the supply ripple at every corner, dark."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, gain = read_columns(RUN / "supply" / corner / "supply_0.dat")
        axes.semilogx(frequency, gain, label=corner)
    axes.axhline(-20, color="0.5", linestyle=":", linewidth=0.9)
    finish(figure, axes, "supply_rejection", "frequency (Hz)", "|outp - outn| / |vdd| (dB)",
           "Supply to differential output, dark, extracted core", grid="both")


def read_table(path):
    """Read a whitespace table with a header line into a list of float columns."""
    if not path.is_file():
        sys.exit(f"plot: no data file {path}; run signoff run signoff/welkin_rx.toml first")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    return [[float(row[n]) for row in rows] for n in range(len(rows[0]))]


def input_noise():
    """Plot the input-referred noise density at every corner, with the model at each."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for number, corner in enumerate(CORNERS):
        colour = f"C{number}"
        frequency, density = read_columns(RUN / "model" / corner / "transistors_wide_noise.dat")
        axes.loglog(frequency, [d * 1e12 for d in density], color=colour,
                    label=f"{corner}, extracted core")
        frequency, density = read_columns(RUN / "model" / corner / "model_wide_noise.dat")
        axes.loglog(frequency, [d * 1e12 for d in density], color=colour, linestyle="--",
                    linewidth=0.9, label=f"{corner}, model")
    axes.set_ylim(2, 2000)
    finish(figure, axes, "input_noise", "frequency (Hz)", "input noise (pA/rtHz)",
           "Input-referred noise density, dark", grid="both")


def offset_against_code():
    """Plot the output offset against the signed trim code, transistors and model."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for number, corner in enumerate(CORNERS):
        colour = f"C{number}"
        code, transistors, model = read_table(RUN / "model" / corner / "offsets.dat")
        axes.plot(code, transistors, "o", color=colour, markersize=4,
                  label=f"{corner}, extracted core")
        axes.plot(code, model, "-", color=colour, linewidth=0.9, label=f"{corner}, model")
    finish(figure, axes, "offset_trim", "signed trim code", "outp - outn offset (mV)",
           "Output offset against trim code, dark, no mismatch")


def pulse_response():
    """Plot the response to a 10 uA, 1 ns pulse at every corner."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        time, response = read_columns(RUN / "stab" / corner / "pulse_0.dat")
        axes.plot([t * 1e9 for t in time], [(v - response[0]) * 1e3 for v in response],
                  label=corner)
    axes.set_xlim(0, 20)
    finish(figure, axes, "pulse_response", "time (ns)", "outp - outn change (mV)",
           "Response to a 10 uA, 1 ns pulse at 5 ns, dark, extracted core")


def model_eye(corner):
    """Fold the model's PRBS15 response into a two-UI eye, as a density of traces."""
    times, values = read_columns(RUN / "model" / corner / "long.dat")
    span = 2 * UI
    start = 2e-9
    phase, level = [], []
    for time, value in zip(times, values):
        if time < start + 20 * UI or time > start + 32767 * UI:
            continue
        phase.append(((time - start) % span) * 1e9)
        level.append(value * 1e3)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.hist2d(phase, level, bins=(80, 160), cmap="Blues", cmin=1)
    finish(figure, axes, f"model_eye_{corner}", "time in two UI (ns)", "outp - outn (mV)",
           f"Model: PRBS15 eye at 2 uA OMA, {corner}", legend=False)


if __name__ == "__main__":
    if len(sys.argv) != 2 or not sys.argv[1].strip():
        sys.exit('usage: python3 scripts/plot_datasheet.py "make check on commit HASH"')
    RUN_LABEL = sys.argv[1].strip()
    OUT.mkdir(parents=True, exist_ok=True)
    print("plot: transimpedance")
    transimpedance()
    for corner in CORNERS:
        print(f"plot: eye at {corner}")
        eye(corner)
    print("plot: transimpedance in both modes")
    both_modes()
    print("plot: supply rejection")
    supply_rejection()
    print("plot: overload eye at tt")
    eye("tt", "overload", "overload.dat", "eye_overload_tt",
        "Low-gain mode, PRBS7 from 0 to 1 mA, tt, extracted core")
    print("plot: input noise")
    input_noise()
    print("plot: offset against trim code")
    offset_against_code()
    print("plot: pulse response")
    pulse_response()
    print("plot: model eye at tt")
    model_eye("tt")
