import argparse
import sys
import tomllib
from pathlib import Path

from mobstak.sim import ROOT
from mobstak.zqbench import DIFFERENTIAL_SWEEPS, LEVELS, RETURN_LOSS_BANDS, merged_sweeps, return_loss_db

MASK_ROWS = {"low": "return_loss_low", "high": "return_loss_high"}  # band, row of signoff/mobstak.toml


def mask_limits(config=ROOT / "signoff" / "mobstak.toml"):
    """Lowest return loss allowed in each band, from the rows that judge it."""
    rows = {row["name"]: row for row in tomllib.loads(Path(config).read_text()).get("spec", [])}
    missing = [name for name in MASK_ROWS.values() if name not in rows or "min" not in rows[name]]
    if missing:
        raise ValueError(f"{config} has no minimum in row {', '.join(missing)}")
    return {band: float(rows[name]["min"]) for band, name in MASK_ROWS.items()}


def level_curves(folder):
    """Return loss in dB of every level against frequency, from the differential sweeps of a bench zq run."""
    tables = {table: (Path(folder) / f"{table}.txt").read_text() for table in DIFFERENTIAL_SWEEPS}
    frequency, currents = merged_sweeps(tables, [f"d_{level}" for level in LEVELS])
    return frequency, {level: return_loss_db(1 / currents[f"d_{level}"]) for level in LEVELS}


def plot_return_loss(frequency, curves, limits, path, title):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8, 5), dpi=100)
    axes = figure.add_subplot()
    # Levels of one pair lie on top of each other, so every second one is dashed.
    for index, (level, loss) in enumerate(curves.items()):
        axes.plot(frequency, loss, linewidth=1.4, linestyle="--" if index % 2 else "-", label=level)

    # mask, one step per band
    edges, levels = [], []
    for band, (low, high) in sorted(RETURN_LOSS_BANDS.items(), key=lambda item: item[1]):
        edges += [low, high]
        levels += [limits[band]] * 2
    axes.plot(edges, levels, color="black", linewidth=2.0, label="mask")

    axes.set_xscale("log")
    axes.set_xlim(1e6, 1e9)
    top = max(float(loss.max()) for loss in curves.values())
    axes.set_ylim(0, min(max(top, max(limits.values())) + 5, 80))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential return loss against 100 ohm (dB)")
    axes.set_title(title, fontsize=10)
    axes.grid(which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, format="png")


def main():
    parser = argparse.ArgumentParser(description="Plot each level's return loss from a bench zq run.")
    parser.add_argument("folder", help="run folder of bench zq at one corner, holding band.txt and named.txt")
    parser.add_argument("--corner", default="", help="corner named in the title")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "return_loss.png"))
    arguments = parser.parse_args()

    try:
        frequency, curves = level_curves(arguments.folder)
        limits = mask_limits()
    except (ValueError, OSError) as error:
        sys.exit(f"return loss plot: {error}")
    title = "Differential return loss of every level at the calibrated codes"
    if arguments.corner:
        title += f", {arguments.corner}"
    plot_return_loss(frequency, curves, limits, arguments.out, title)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
