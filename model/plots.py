import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import spice
from model import channel

ROOT = Path(__file__).resolve().parent.parent

LOSS_DECK = """channel insertion loss
.include {netlist}
vsource src 0 dc 0 ac 1
rsource src in 50
xline in out 0 channel
rload out 0 50
.control
ac dec 40 10meg 5g
let loss = -db(2*v(out))
wrdata loss.txt loss
.endc
.end
"""


def netlist_loss(netlist):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        # the deck needs no kit models
        (folder / "header.spice").write_text("")
        (folder / "cells.spice").write_text("")
        spice.run(LOSS_DECK.format(netlist=netlist), folder, "loss")
        return channel.read_table(folder / "loss.txt")


def channel_loss(output):
    frequency, netlist = netlist_loss(ROOT / channel.GENERATED)
    model = channel.loss_db(frequency)
    nyquist = channel.loss_db(channel.REFERENCE_FREQUENCY)[0]

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.semilogx(frequency / 1e9, model, label="RLGC model")
    axes.semilogx(frequency / 1e9, netlist, "--", label="SPICE ladder and T line")
    axes.axvline(1.0, color="grey", linewidth=0.8)
    axes.plot([1.0], [nyquist], "ko", markersize=4)
    axes.annotate(f"{nyquist:.1f} dB at 1 GHz", (1.0, nyquist), xytext=(-110, 10),
                  textcoords="offset points")
    axes.set_xlim(0.01, 5)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def eye(output, run, corner="typical"):
    """Equaliser output folded on the recovered data instants, from a lane run folder."""
    table = np.loadtxt(Path(run) / "eye.csv", delimiter=",", skiprows=1, ndmin=2)
    if table.shape[0] < 100 or table.shape[1] != 2:
        raise ValueError(f"{run}/eye.csv holds no eye")
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.plot(table[:, 0], table[:, 1], ",", color="tab:blue", alpha=0.5)
    axes.axvline(0.0, color="grey", linewidth=0.8)
    axes.axhline(0.0, color="grey", linewidth=0.8)
    axes.set_xlim(-500, 500)
    axes.set_xlabel("time from the data instant (ps)")
    axes.set_ylabel("equaliser output (mV, differential)")
    axes.set_title(f"transistor lane, {corner} corner, 254 counted bits", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def fine(output, run, corner="typical"):
    """Fine code driven by the co-simulated slave loop, against bits after the data arrived."""
    table = np.loadtxt(Path(run) / "fine.csv", skiprows=1, ndmin=2)
    if table.shape[0] < 8 or table.shape[1] != 2:
        raise ValueError(f"{run}/fine.csv holds no fine code")
    after = table[:, 0] >= 0
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.step(table[after, 0], table[after, 1], where="post", color="tab:blue")
    axes.axvline(256, color="grey", linewidth=0.8)
    axes.set_xlabel("bits after the data reached the samplers")
    axes.set_ylabel("fine code")
    axes.set_title(f"transistor lane, {corner} corner, slave loop from the preset", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


PLOTS = {"channel": channel_loss, "eye": eye, "fine": fine}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.plots")
    parser.add_argument("name", choices=sorted(PLOTS))
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", type=Path, help="lane run folder, for the eye and the fine code")
    parser.add_argument("--corner", default="typical", help="corner of that run, for the title")
    arguments = parser.parse_args(argv)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    if arguments.name in ("eye", "fine"):
        if arguments.run is None:
            parser.error(f"the {arguments.name} plot needs --run")
        PLOTS[arguments.name](arguments.output, arguments.run, arguments.corner)
    else:
        PLOTS[arguments.name](arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
