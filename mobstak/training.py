import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

from mobstak import model
from mobstak.sim import ROOT

LEG_NAMES = ["NRZ up", "NRZ down", "HSD up", "HSD down", "LSD source", "LSD sink"]


def read_trace(path):
    """Decisions of one calibration: rows of time, sel, code, swap, out."""
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"no calibration trace at {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "sel", "code", "swap", "out"]:
        raise model.ModelError(f"{path} does not start with the trace's header line")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise model.ModelError(f"{path} holds a value that is not a number: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < 1 or rows.shape[1] != 5:
        raise model.ModelError(f"{path} must hold rows of five numbers")
    return rows


def plot_trace(rows, path, title):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 3.4), dpi=80)
    axes = figure.add_subplot()
    legs = rows[:, 1] < 6
    steps = np.arange(len(rows))
    for sel, name in enumerate(LEG_NAMES):
        chosen = legs & (rows[:, 1] == sel)
        axes.plot(steps[chosen], rows[chosen, 2], ".-", markersize=3, linewidth=0.8, label=name)
    checks = ~legs
    axes.plot(steps[checks], np.full(checks.sum(), 8), "x", color="black", markersize=4, label="reference check")
    axes.set_xlabel("decision")
    axes.set_ylabel("trial code")
    axes.set_ylim(-0.5, 15.5)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, format="png")


def main():
    parser = argparse.ArgumentParser(description="Plot the calibration that the logic runs on the model.")
    parser.add_argument("params", help="model_params.txt written by bench blocks at a corner")
    parser.add_argument("--corner", default="", help="corner named in the title")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "training_trace.png"))
    arguments = parser.parse_args()

    folder = ROOT / "build" / "training"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(arguments.params, folder / "model_params.txt")
    try:
        binary = model.compile_model(folder, "tb_model", ["model/tb_model.sv"])
        figures = model.run_model(folder, binary, ["trace"])
        rows = read_trace(folder / "model_trace.txt")
    except model.ModelError as error:
        sys.exit(str(error))
    codes = ", ".join(f"{int(figures[f'code_{leg}'])}" for leg in model.LEG_ORDER)
    title = f"Calibration on the model{', ' + arguments.corner if arguments.corner else ''}: codes {codes}"
    plot_trace(rows, arguments.out, title)
    print(f"decisions = {len(rows)}")


if __name__ == "__main__":
    main()
