import argparse
import importlib.util
import math
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss", "ff")
BANDS = 16

# Small plain figures, kept under 150 kB each
FIGURE_INCHES = (8.0, 5.0)
DOTS_PER_INCH = 90
LIMIT_BYTES = 150 * 1024


class PlotError(Exception):
    pass


# READERS
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not finite")
    return value


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def read_table(path, header):
    """Rows of a whitespace table that starts with the given header line."""
    lines = [line for line in read_lines(path) if line.strip()]
    if not lines or lines[0].split() != header:
        raise PlotError(f"{path} does not start with the header '{' '.join(header)}'")
    rows = []
    for number_, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise PlotError(f"{path}:{number_}: expected {len(header)} fields, got '{line}'")
        rows.append(words)
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two rows")
    return rows


def read_curves(path):
    """Swept points of the osc bench: {band: [(vctrl, GHz), ...]} and the fine sweep's band."""
    bands = {}
    fine = set()
    for number_, (sweep, band, vctrl, frequency) in enumerate(
            read_table(path, ["sweep", "band", "vctrl_v", "frequency_ghz"]), start=2):
        where = f"{path}:{number_}"
        if sweep not in ("bands", "fine"):
            raise PlotError(f"{where}: unknown sweep '{sweep}'")
        if not band.isdigit() or int(band) >= BANDS:
            raise PlotError(f"{where}: band '{band}' is not 0 to {BANDS - 1}")
        point = (number(vctrl, where), number(frequency, where))
        if point[1] <= 0:
            raise PlotError(f"{where}: frequency must be positive")
        bands.setdefault(int(band), []).append(point)
        if sweep == "fine":
            fine.add(int(band))
    if sorted(bands) != list(range(BANDS)):
        raise PlotError(f"{path} holds bands {sorted(bands)}, not all {BANDS}")
    if len(fine) != 1:
        raise PlotError(f"{path} holds a fine sweep of {len(fine)} bands, not one")
    return {band: sorted(points) for band, points in bands.items()}, fine.pop()


TRAJECTORY = ["cycle", "time_ns", "loop_error_ps", "model_error_ps", "loop_vctrl_v", "model_vctrl_v"]


def read_timed(path, header):
    """Columns of a table whose second column is a rising time, as arrays by name."""
    rows = read_table(path, header)
    columns = np.array([[number(value, f"{path}:{index + 2}") for value in row]
                        for index, row in enumerate(rows)])
    if np.any(np.diff(columns[:, 1]) <= 0):
        raise PlotError(f"{path}: time does not rise")
    return {name: columns[:, index] for index, name in enumerate(header)}


def read_trajectory(path):
    """Columns of the loop bench's trajectory file."""
    return read_timed(path, TRAJECTORY)


CLOSING = ["cycle", "time_ns", "error_ps", "vctrl_v", "dump_v"]


def read_closing(path):
    """Columns of the loop bench's closing file of an acquisition run."""
    return read_timed(path, CLOSING)


def read_figures(path, names):
    """Figures a bench printed as name = value, each exactly once."""
    found = {}
    for line in read_lines(path):
        words = line.split(" = ")
        if len(words) == 2 and words[0] in names:
            if words[0] in found:
                raise PlotError(f"{path} prints {words[0]} twice")
            found[words[0]] = number(words[1].strip(), f"{path}: {words[0]}")
    for name in names:
        if name not in found:
            raise PlotError(f"{path} prints no {name}")
    return found


def load_budget():
    path = os.path.join(ROOT, "model", "noise_budget.py")
    specification = importlib.util.spec_from_file_location("noise_budget", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


# PLOTS
def titled(figure, title):
    figure.suptitle("\n".join(textwrap.wrap(title, 90)), fontsize=9)


def save(figure, path):
    figure.savefig(path, dpi=DOTS_PER_INCH)
    plt.close(figure)


def finish(figure, axes, arguments):
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    titled(figure, arguments.title)
    figure.tight_layout()
    save(figure, arguments.out)


def tuning(arguments):
    curves = {}
    for item in arguments.curves:
        corner, _, path = item.partition("=")
        if corner not in CORNERS or not path:
            raise PlotError(f"expected CORNER=PATH with a corner of {', '.join(CORNERS)}, got '{item}'")
        curves[corner] = read_curves(path)
    if sorted(curves) != sorted(CORNERS):
        raise PlotError(f"curves for {sorted(curves)}, not for {', '.join(CORNERS)}")
    figure, axes = plt.subplots(1, len(CORNERS), figsize=FIGURE_INCHES, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        bands, fine = curves[corner]
        for band, points in bands.items():
            vctrl, frequency = zip(*points)
            chosen = band == fine
            axis.plot(vctrl, frequency, color="tab:red" if chosen else "0.35", linewidth=1.2 if chosen else 0.7,
                      marker="." if chosen else None, markersize=3,
                      label=f"band {band}, fine sweep" if chosen else None)
            if band in (0, BANDS - 1):
                axis.annotate(f"band {band}", (vctrl[-1], frequency[-1]), fontsize=6, ha="right", va="bottom")
        axis.axhline(6.4, color="tab:blue", linewidth=0.6, linestyle="--", label="4.0 and 6.4 GHz")
        axis.axhline(4.0, color="tab:blue", linewidth=0.6, linestyle="--")
        axis.legend(fontsize=6, loc="upper left")
        axis.set_title(f"{corner}, fine sweep in band {fine}", fontsize=8)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("frequency (GHz)", fontsize=8)
    titled(figure, arguments.title)
    figure.tight_layout()
    save(figure, arguments.out)


def lock(arguments):
    data = read_trajectory(arguments.input)
    figures = read_figures(arguments.log, ["static_phase_error_nominal_ps", "model_final_ps"])
    loop_error = data["loop_error_ps"] - figures["static_phase_error_nominal_ps"]
    model_error = data["model_error_ps"] - figures["model_final_ps"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_INCHES, sharex=True)
    time = data["time_ns"]
    top.plot(time, loop_error, color="0.2", linewidth=1.0, label="schematic loop")
    top.plot(time, model_error, color="tab:red", linewidth=1.0, linestyle="--", label="model")
    top.set_ylabel("phase error from final (ps)", fontsize=8)
    top.legend(fontsize=7)
    bottom.plot(time, data["loop_vctrl_v"] * 1e3, color="0.2", linewidth=1.0, label="schematic loop")
    bottom.plot(time, data["model_vctrl_v"] * 1e3, color="tab:red", linewidth=1.0, linestyle="--",
                label="model")
    bottom.set_ylabel("vctrl, cycle mean (mV)", fontsize=8)
    bottom.set_xlabel("time from the step (ns)", fontsize=8)
    bottom.legend(fontsize=7)
    finish(figure, (top, bottom), arguments)


def closing(arguments):
    data = read_closing(arguments.input)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_INCHES, sharex=True)
    time = data["time_ns"]
    top.plot(time, data["error_ps"], color="0.2", linewidth=1.0, marker=".", markersize=2)
    top.axhline(0.0, color="0.5", linewidth=0.5)
    top.set_ylabel("phase error, fb less ref (ps)", fontsize=8)
    bottom.plot(time, data["vctrl_v"] * 1e3, color="0.2", linewidth=1.0, label="vctrl")
    bottom.plot(time, data["dump_v"] * 1e3, color="tab:red", linewidth=0.8, linestyle="--", label="dump")
    bottom.set_ylabel("cycle mean (mV)", fontsize=8)
    bottom.set_xlabel("time from the release (ns)", fontsize=8)
    bottom.legend(fontsize=7)
    finish(figure, (top, bottom), arguments)


LABELS = {
    "vco": "ring devices", "feed": "feed converter", "bias": "bias", "pump": "pump",
    "r1": "filter resistor R1", "detector": "detector timing", "divider": "divider timing",
    "reference": "reference (assumed)",
}


def noise(arguments):
    budget_module = load_budget()
    try:
        budget = budget_module.Budget(budget_module.read_json(arguments.input))
        frequencies = budget_module.band_grid()
        spectra = budget.spectra(frequencies)
        free = budget.vco_free(frequencies)
    except budget_module.BudgetError as error:
        raise PlotError(f"{arguments.input}: {error}") from None
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    with np.errstate(divide="ignore"):
        axis.semilogx(frequencies, budget_module.phase_to_dbc(spectra["total"]), color="black",
                      linewidth=1.6, label="all sources")
        axis.semilogx(frequencies, budget_module.phase_to_dbc(free), color="0.6", linewidth=0.8,
                      linestyle=":", label="free-running ring")
        for name in budget_module.SOURCES:
            axis.semilogx(frequencies, budget_module.phase_to_dbc(spectra[name]), linewidth=0.9,
                          label=LABELS[name])
    total = budget_module.phase_to_dbc(spectra["total"])
    axis.set_ylim(math.floor(float(np.min(total)) / 10) * 10 - 40, math.ceil(float(np.max(total)) / 10) * 10 + 10)
    axis.set_xlabel("offset (Hz)", fontsize=8)
    axis.set_ylabel("L(f) (dBc/Hz, estimate)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    titled(figure, arguments.title)
    figure.tight_layout()
    save(figure, arguments.out)


def layout(arguments):
    """The flow bench's picture of the routed layout, redrawn with its title and kept small."""
    try:
        image = plt.imread(arguments.input)
    except (OSError, SyntaxError, ValueError) as error:
        raise PlotError(f"cannot read the picture {arguments.input}: {error}") from None
    for inches in (7.0, 6.0, 5.0, 4.0):
        figure, axis = plt.subplots(figsize=(inches, inches))
        axis.imshow(image, interpolation="nearest")
        axis.set_axis_off()
        titled(figure, arguments.title)
        figure.tight_layout()
        save(figure, arguments.out)
        if os.path.getsize(arguments.out) < LIMIT_BYTES:
            return
    os.remove(arguments.out)
    raise PlotError(f"the layout picture stays over {LIMIT_BYTES // 1024} kB even at {inches} inches")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the datasheet.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("tuning", help="tuning curves of every band at tt, ss and ff")
    command.add_argument("--out", required=True)
    command.add_argument("--title", required=True)
    command.add_argument("curves", nargs="+", help="CORNER=curves.txt of the osc bench")
    command.set_defaults(run=tuning)
    command = commands.add_parser("lock", help="lock transient of the loop bench with the model's")
    command.add_argument("--input", required=True, help="trajectory.txt of the loop bench")
    command.add_argument("--log", required=True, help="command.log of the same loop run")
    command.add_argument("--out", required=True)
    command.add_argument("--title", required=True)
    command.set_defaults(run=lock)
    command = commands.add_parser("closing", help="phase error, vctrl and dump of an acquisition run")
    command.add_argument("--input", required=True, help="closing.txt of the loop bench")
    command.add_argument("--out", required=True)
    command.add_argument("--title", required=True)
    command.set_defaults(run=closing)
    command = commands.add_parser("noise", help="phase noise by source from a noise budget input")
    command.add_argument("--input", required=True, help="budget input JSON of the noise bench")
    command.add_argument("--out", required=True)
    command.add_argument("--title", required=True)
    command.set_defaults(run=noise)
    command = commands.add_parser("layout", help="the flow bench's picture of the routed layout")
    command.add_argument("--input", required=True, help="PNG that the flow bench left in its run folder")
    command.add_argument("--out", required=True)
    command.add_argument("--title", required=True)
    command.set_defaults(run=layout)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
