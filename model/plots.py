import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import spice, wiring
from model import channel
from model import eye as model_eye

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


def run_figures(run, names):
    """Figures that a bench printed, from the command.log of its run folder."""
    log = Path(run) / "command.log"
    if not log.is_file():
        raise ValueError(f"{log}: no such file")
    figures = spice.parse_figures(log.read_text())
    missing = [name for name in names if name not in figures or not np.isfinite(figures[name])]
    if missing:
        raise ValueError(f"{log}: no usable {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_eye(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[0] < 100 or table.shape[1] != 2:
        raise ValueError(f"{path} holds no eye")
    return table


def netlist_kind(run):
    """What the lane run simulated: its rings extracted or every block schematic."""
    cells = Path(run) / "cells.spice"
    if not cells.is_file():
        raise ValueError(f"{cells}: no such file")
    text = cells.read_text()
    if "ring_pair" not in text:
        raise ValueError(f"{cells} defines no ring_pair")
    return "schematic" if wiring.schematic_pair(text) else "extracted rings"


def eye(output, run, corner=None):
    """Equaliser output folded on the data instants of the counted window, transistor lane and model side by side."""
    run = Path(run)
    corner = corner or run.name
    transistor = read_eye(run / "eye.csv")
    model = read_eye(run / "eye_model.csv")
    figures = run_figures(run, ["eye_height_mv", "margin_ps", "eye_height_model_mv", "margin_model_ps"])
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100, sharey=True)
    rows = ((transistor, f"transistor lane ({netlist_kind(run)})", figures["eye_height_mv"], figures["margin_ps"]),
            (model, "model, pulse response superposed", figures["eye_height_model_mv"], figures["margin_model_ps"]))
    for axes, (table, label, height, margin) in zip(panels, rows):
        axes.plot(table[:, 0], table[:, 1], ",", color="tab:blue", alpha=0.5)
        axes.axvline(0.0, color="grey", linewidth=0.8)
        axes.axhline(0.0, color="grey", linewidth=0.8)
        axes.set_xlim(-500, 500)
        axes.set_xlabel("time from the data instant (ps)")
        axes.set_title(f"{label}\n{height:.0f} mV, {margin:.0f} ps", fontsize=9)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("equaliser output (mV, differential)")
    figure.suptitle(f"{corner} corner, 254 counted bits, noise off", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def fine(output, run, corner=None):
    """Fine code driven by the co-simulated slave loop, against bits after the data arrived."""
    run = Path(run)
    corner = corner or run.name
    path = run / "fine.csv"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[0] < 8 or table.shape[1] != 2:
        raise ValueError(f"{path} holds no fine code")
    codes = run_figures(run, ["slave_fine_first", "slave_fine_code"])
    after = table[:, 0] >= 0
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.step(table[after, 0], table[after, 1], where="post", color="tab:blue", label="lane's fine code")
    axes.axhline(codes["slave_fine_code"], color="tab:green", linestyle="--", linewidth=1,
                 label=f"preset on the scaled model ({codes['slave_fine_code']:.0f})")
    axes.axhline(codes["slave_fine_first"], color="tab:orange", linestyle=":", linewidth=1,
                 label=f"model's first preset ({codes['slave_fine_first']:.0f})")
    axes.axvline(256, color="grey", linewidth=0.8, label="end of acquisition gain")
    axes.set_xlabel("bits after the data reached the samplers")
    axes.set_ylabel("fine code")
    axes.set_title(f"transistor lane, {corner} corner, slave loop from the preset", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def bathtub(output, run, corner=None):
    """Error rate against sampling phase at the zero threshold, from the model's statistical eye of a blocks run."""
    from benches import lane_model

    run = Path(run)
    corner = corner or run.name
    figures = run_figures(run, ["sampler_aperture_width_ps", "model_noise_mv_rms", "model_jitter_ps_rms",
                                "model_spacing_ps"])
    pulse_path = run / "model" / "pulse.txt"
    if not pulse_path.is_file():
        raise ValueError(f"{pulse_path}: no such file")
    seen = lane_model.read_pulse(pulse_path).weighted(figures["sampler_aperture_width_ps"] * 1e-12)
    noise = figures["model_noise_mv_rms"] * 1e-3
    jitter = figures["model_jitter_ps_rms"] * 1e-12
    spacing = figures["model_spacing_ps"] * 1e-12
    statistical = model_eye.statistical_eye(seen, noise, jitter, offsets=[-spacing / 2, spacing / 2])
    unit = statistical.unit_interval
    error = statistical.error[:, int(np.argmin(np.abs(statistical.thresholds)))]
    width = statistical.width() / unit

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.semilogy(statistical.phases / unit, np.maximum(error, 1e-30), color="tab:blue")
    axes.axhline(model_eye.TARGET, color="grey", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling phase from the pulse peak (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(f"model, {corner} corner, statistical eye at the zero threshold", fontsize=9)
    axes.text(0.5, 0.3, f"noise {noise * 1e3:.2f} mV rms\nrandom jitter {jitter * 1e12:.1f} ps rms\n"
              f"phase spacing {spacing * 1e12:.2f} ps\nno tracking dither\n"
              f"width {width:.3f} UI at 1e-12", transform=axes.transAxes, fontsize=8, ha="center")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


PLOTS = {"channel": channel_loss, "eye": eye, "fine": fine, "bathtub": bathtub}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.plots")
    parser.add_argument("name", choices=sorted(PLOTS))
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", type=Path, help="lane run folder (eye, fine) or blocks run folder (bathtub)")
    parser.add_argument("--corner", help="corner of that run, for the title (default: the folder's name)")
    arguments = parser.parse_args(argv)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    if arguments.name in ("eye", "fine", "bathtub"):
        if arguments.run is None:
            parser.error(f"the {arguments.name} plot needs --run")
        try:
            PLOTS[arguments.name](arguments.output, arguments.run, arguments.corner)
        except ValueError as error:
            print(f"model.plots {arguments.name}: {error}", file=sys.stderr)
            return 1
    else:
        PLOTS[arguments.name](arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
