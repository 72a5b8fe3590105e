import shutil
from pathlib import Path

import numpy as np
import pytest

from model import plots

CASES = Path(__file__).resolve().parent / "cases"


EXTRACTED = ".subckt ring_pair ictl_m vss\nX0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
SCHEMATIC = ".subckt ring_stage in a\nx1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends ring_stage\n" \
            ".subckt ring_pair ictl_m vss\nxmaster a b ring\n.ends ring_pair\n"


def lane_run(folder, cells=EXTRACTED):
    shutil.copyfile(CASES / "lane_command.log", folder / "command.log")
    (folder / "cells.spice").write_text(cells)
    phase = np.linspace(-500, 500, 200)
    for name in ("eye.csv", "eye_model.csv"):
        np.savetxt(folder / name, np.column_stack([phase, 300 * np.cos(phase / 320)]), fmt="%.2f", delimiter=",",
                   header="phase_ps,diff_mv", comments="")
    np.savetxt(folder / "fine.csv", np.column_stack([np.arange(-40, 500, 16), np.full(34, 266)]), fmt="%.1f %d",
               header="bits_after_arrival fine_code", comments="")
    return folder


def test_run_figures_reads_the_named_figures(tmp_path):
    figures = plots.run_figures(lane_run(tmp_path), ["slave_fine_first", "slave_fine_code"])
    assert figures == {"slave_fine_first": 249.0, "slave_fine_code": 266.0}


def test_run_figures_refuses_a_missing_log_or_figure(tmp_path):
    with pytest.raises(ValueError):
        plots.run_figures(tmp_path, ["slave_fine_code"])
    with pytest.raises(ValueError):
        plots.run_figures(lane_run(tmp_path), ["eye_width_mv"])


def test_eye_and_fine_plots_draw_from_a_run(tmp_path):
    run = lane_run(tmp_path)
    plots.eye(tmp_path / "eye.png", run, "typical")
    plots.fine(tmp_path / "fine.png", run, "typical")
    assert (tmp_path / "eye.png").stat().st_size > 1000
    assert (tmp_path / "fine.png").stat().st_size > 1000


def test_eye_plot_fails_without_the_model_eye(tmp_path):
    run = lane_run(tmp_path)
    (run / "eye_model.csv").unlink()
    assert plots.main(["eye", str(tmp_path / "eye.png"), "--run", str(run)]) == 1
    assert not (tmp_path / "eye.png").exists()


def test_the_eye_names_what_the_lane_simulated(tmp_path):
    assert plots.netlist_kind(lane_run(tmp_path)) == "extracted rings"
    assert plots.netlist_kind(lane_run(tmp_path, SCHEMATIC)) == "schematic"


@pytest.mark.parametrize("cells", [None, ".subckt coarse_dac a b\n.ends\n"])
def test_an_eye_without_the_run_netlist_fails(tmp_path, cells):
    run = lane_run(tmp_path)
    if cells is None:
        (run / "cells.spice").unlink()
    else:
        (run / "cells.spice").write_text(cells)
    with pytest.raises(ValueError):
        plots.netlist_kind(run)
