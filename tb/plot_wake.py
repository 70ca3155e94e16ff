"""Plots a wake run: out and vin, nodes A and B, vf and vfh, and the sequencer's edges.

Usage: python3 tb/plot_wake.py RUN_FOLDER PICTURE.png [TITLE]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import measure
import wake


def main(folder, picture, title):
    folder = Path(folder)
    wave = measure.read_columns(folder / "wake_wave.txt", wake.NAMES)
    nodes = measure.read_columns(folder / "wake_nodes.txt", ["a", "b", "vf", "vfh"])
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 9))
    time = wave["scale"] * 1e6
    axes[0].plot(time, wave["vin"], label="vin")
    axes[0].plot(time, wave["out"], label="out")
    axes[0].axhline(1.15, color="grey", lw=0.5)
    axes[0].axhline(2.15, color="grey", lw=0.5)
    node_time = nodes["scale"] * 1e6
    axes[1].plot(node_time, nodes["a"], label="A")
    axes[1].plot(node_time, nodes["b"], label="B")
    axes[2].plot(node_time, nodes["vf"], label="vf")
    axes[2].plot(node_time, nodes["vfh"], label="vfh")
    for offset, name in enumerate(("boost", "run", "ready")):
        axes[3].plot(time, wave[name] + 2.2 * offset, label=name)
    for axis, unit in zip(axes, ("V", "V", "V", "V, offset")):
        axis.set_ylabel(unit)
        axis.legend(loc="upper right", fontsize=8)
        axis.grid(lw=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else sys.argv[1])
