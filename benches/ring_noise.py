"""Period jitter and random walk of the slave ring from its own noise, at the slave's codes."""

import re
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from benches import measure_ring, rings, spice, wiring
from benches.measure import MeasureError, read_wrdata

BENCHES = Path(__file__).resolve().parent
STAGES = 4

# noise analysis and the fit of its spectra
FIRST_HZ = 1e5
LAST_HZ = 2e10
FIT_LOW_HZ = 2e6
FIT_HIGH_HZ = 2e9
# the 1 MHz term follows the flicker corner of the x12 control node, which a 5 MHz pole missed by 56 %
POLES_HZ = (1e6, 5e6, 5e7, 5e8)
# the control node's input-referred noise rises above 1 GHz behind its 20 pF of gates, so one first-order
# high-pass term follows it there
RISES_HZ = (2e9,)
FIT_TOLERANCE = 0.35

# Every source is injected at five times its noise amplitude and the jitter divided by five, which
# keeps the simulator's own timestep error (0.04 ps of period jitter at typical without sources)
# out of the figure. A period still moves by under 0.5 % at that level.
AMPLITUDE = 5.0
STEP = 100e-12
SEED = 11
VOLTS_PER_AMP = 1e6
# the rails float while the ring is held, so the sources start once it runs
START = 2e-9

# the replica stage is copied from the schematic, because an extracted ring pair defines no ring_stage
SCHEMATIC = spice.ROOT / "circuits/ring_pair.spice"
STAGE = "ring_stage"
REPLICA = "ring_stage_replica"
BIAS = "ring_bias"
BIAS_REPLICA = "ring_bias_replica"
# the held ring grounds its vbn, so the shared bias node's noise comes from a replica branch
BIAS_NET = "vbn"
SPECTRA = ("control", "pull_up", "pull_down", "bias")

# transient, settled once the slowest shaped source has reached its spread
SETTLE = 60e-9
PERIODS = 300
LARGEST_STEP = rings.LARGEST_STEP
WORD = 16e-9


def read_spectrum(path, column):
    """Frequency and one noise density column of a wrdata file written after a noise run."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[0] != "frequency" or column not in lines[0].split():
        raise MeasureError(f"{path}: not a noise spectrum with {column}")
    index = lines[0].split().index(column)
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 8 or table.shape[1] <= index:
        raise MeasureError(f"{path}: no noise spectrum")
    frequency, density = table[:, 0], table[:, index]
    if not (np.all(np.isfinite(table)) and np.all(np.diff(frequency) > 0) and np.all(density > 0)):
        raise MeasureError(f"{path}: noise spectrum not finite, not positive or out of order")
    return frequency, density


def _shapes(frequency, poles, rises):
    columns = [np.ones_like(frequency)] + [1.0 / (1.0 + (frequency / p) ** 2) for p in poles]
    columns += [(frequency / r) ** 2 / (1.0 + (frequency / r) ** 2) for r in rises]
    return np.column_stack(columns)


def fit(frequency, density, low, high, poles=POLES_HZ, rises=RISES_HZ):
    """White level, first-order low-pass terms and high-pass terms, in A^2/Hz, that follow density^2 from low to high.

    Returns (white, amplitudes, worst) with the low-pass amplitudes first, then the high-pass ones, and worst
    the largest relative error of the fitted amplitude density inside the range.
    """
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < len(poles) + len(rises) + 2:
        raise MeasureError(f"too few points from {low:g} to {high:g} Hz to fit a noise spectrum")
    f, power = frequency[inside], density[inside] ** 2
    shapes = _shapes(f, poles, rises)
    weights, _ = nnls(shapes / power[:, None], np.ones_like(f))
    worst = float(np.max(np.abs(np.sqrt(shapes @ weights / power) - 1.0)))
    return float(weights[0]), weights[1:], worst


def source_lines(name, node, white, amplitudes, poles=POLES_HZ, rises=RISES_HZ):
    """Seeded gaussian sources that inject a current with the fitted spectrum into node.

    A value held for STEP with deviation s has a one-sided density of 2 s^2 STEP at low frequency.
    """
    lines = []
    corners = [(p, "low") for p in poles] + [(r, "high") for r in rises]
    terms = [("white", white, None, None)] + [(f"pole{k}", a, p, kind)
                                             for k, (a, (p, kind)) in enumerate(zip(amplitudes, corners))]
    for label, power, corner, kind in terms:
        if power <= 0:
            continue
        sigma = AMPLITUDE * VOLTS_PER_AMP * np.sqrt(power / (2 * STEP))
        source = f"{name}_{label}"
        lines.append(f"v{source} {source}_raw 0 dc 0 trrandom(2 {STEP:g} {START:g} {sigma:.6g} 0)")
        if corner is None:
            level = f"{source}_raw"
        elif kind == "low":
            level = f"{source}_shaped"
            lines.append(f"r{source} {source}_raw {level} 1k")
            lines.append(f"c{source} {level} 0 {1 / (2 * np.pi * corner * 1e3):.6g}")
        else:
            level = f"{source}_shaped"
            lines.append(f"c{source} {source}_raw {level} {1 / (2 * np.pi * corner * 1e3):.6g}")
            lines.append(f"r{source} {level} 0 1k")
        lines.append(f"g{source} {node} 0 {level} 0 {1 / VOLTS_PER_AMP:g}")
    return lines


def replica(text, name=STAGE, renamed=REPLICA):
    """One subcircuit of a schematic, renamed to its replica's name."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise MeasureError(f"schematic has {len(starts)} subcircuits {name}, expected one")
    body = []
    for line in lines[starts[0] + 1:]:
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            break
        if words[:1] == [".ends"]:
            if words[1:] not in ([], [name]):
                break
            if not any(inner.lower().startswith("x") for inner in body):
                raise MeasureError(f"subcircuit {name} of the schematic has no devices")
            header = lines[starts[0]].split()
            return "\n".join([" ".join([header[0], renamed] + header[2:])] + body + [f".ends {renamed}"]) + "\n"
        body.append(line)
    raise MeasureError(f"subcircuit {name} of the schematic has no end of its own")


def replica_stage(text):
    """The subcircuit ring_stage of a schematic, renamed to the replica's name."""
    return replica(text, STAGE, REPLICA)


def replicas(text):
    """The replica stage and the replica of the shared nmos bias branch."""
    return replica(text, STAGE, REPLICA) + replica(text, BIAS, BIAS_REPLICA)


def noise_run(folder, coarse, fine):
    """Control current and the spectra of the control node's input noise and of one stage's
    pull-up and pull-down paths."""
    vdd = spice.corner()["vdd"]
    (folder / "replica.spice").write_text(replicas(SCHEMATIC.read_text()))
    extra = {"CODES": rings._code_sources(coarse, fine, vdd), "FIRST": f"{FIRST_HZ:g}", "LAST": f"{LAST_HZ:g}"}
    figures = spice.run(BENCHES / "ring_noise.sp", folder, "ring_noise", extra=extra, expect=("control_current",))
    current = abs(figures["control_current"])
    if not 100e-6 < current < 10e-3:
        raise MeasureError(f"control current {current:g} A of the held ring is out of range")
    return current, {
        "control": read_spectrum(folder / "control.txt", "inoise_spectrum"),
        "control_voltage": read_spectrum(folder / "control.txt", "onoise_spectrum"),
        "pull_up": read_spectrum(folder / "pull_up.txt", "onoise_spectrum"),
        "pull_down": read_spectrum(folder / "pull_down.txt", "onoise_spectrum"),
        "bias": read_spectrum(folder / "bias.txt", "onoise_spectrum"),
    }


def slave_node(cells_text, net):
    """The deck's name of a net inside the slave ring of the pair instance xpair.

    The schematic pair keeps the slave's hierarchy (xpair.xslave.xstage0.rail_p). The extracted pair is
    flat and names the same net by its path joined with underscores (xpair.xslave_xstage0_rail_p), so
    the net must be one of the extracted subcircuit's nodes; a name that is not there would float in
    the deck and stop its operating point.
    """
    if wiring.schematic_pair(cells_text):
        return f"xpair.xslave.{net}"
    flat = "xslave_" + net.replace(".", "_")
    body = re.search(r"^\s*\.subckt\s+ring_pair\b(.*?)^\s*\.ends", cells_text, re.I | re.M | re.S)
    if body is None:
        raise MeasureError("the cell netlist defines no ring_pair")
    if not re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", body.group(1)):
        raise MeasureError(f"the extracted ring_pair has no net {flat}")
    return f"xpair.{flat}"


def sources(spectra, cells_text):
    """Noise sources of the whole ring: the control node, the shared nmos bias node, and each stage's rails
    on their own draws."""
    fits = {}
    for key in SPECTRA:
        frequency, density = spectra[key]
        white, amplitudes, worst = fit(frequency, density, FIT_LOW_HZ, FIT_HIGH_HZ)
        if worst > FIT_TOLERANCE:
            raise MeasureError(f"the fit of the {key} noise is {100 * worst:.0f} % off its spectrum")
        fits[key] = (white, amplitudes, worst)
    lines = source_lines("ctl", "ictl", *fits["control"][:2])
    lines += source_lines("bias", slave_node(cells_text, BIAS_NET), *fits["bias"][:2])
    for k in range(STAGES):
        # the pull-up path's noise enters the pmos rail, the pull-down path's the nmos rail
        lines += source_lines(f"up{k}", slave_node(cells_text, f"xstage{k}.rail_p"), *fits["pull_up"][:2])
        lines += source_lines(f"down{k}", slave_node(cells_text, f"xstage{k}.rail_n"), *fits["pull_down"][:2])
    return lines, max(worst for _, _, worst in fits.values())


def jitter_run(folder, current, lines, guess_hz=500e6):
    """Rising edges of ph0 over ph4 in a transient of the noisy ring at the given control current."""
    stop = rings.stop_time(rings.ENABLE_AT + START + SETTLE + (PERIODS + 2) / guess_hz)
    extra = {"SINK": f"{current:.6g}", "LOAD": rings._load(), "SOURCES": "\n".join(lines), "SEED": str(SEED),
             "STOP": f"{stop:.6g}", "LARGEST": f"{LARGEST_STEP:g}", "WAVE": "jitter.txt"}
    spice.run(BENCHES / "ring_jitter.sp", folder, "ring_jitter", extra=extra)
    wave = read_wrdata(folder / "jitter.txt", ["v(ph0)", "v(ph4)", "i(vdd)"])
    return measure_ring.phase_edges(wave, 0), wave


def supply_power(wave, start, end, vdd):
    """Mean power in W that the ring draws from its supply between two times."""
    inside = (wave["time"] >= start) & (wave["time"] <= end)
    if np.count_nonzero(inside) < 2 or not end > start:
        raise MeasureError(f"no supply current between {start:g} and {end:g} s")
    time = wave["time"][inside]
    current = -wave["i(vdd)"][inside]
    return float(vdd * np.trapezoid(current, time) / (time[-1] - time[0]))


def measure(folder, coarse, fine=rings.FINE_MID):
    """Noise figures of the slave ring at its codes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.prepare(folder)
    # its own runs only, since the blocks bench runs other parts beside it
    with spice.Ledger() as ledger:
        current, spectra = noise_run(folder, coarse, fine)
        lines, worst = sources(spectra, spice.cells_text(folder))
        edges, wave = jitter_run(folder, current, lines)
        settled = int(np.count_nonzero(edges < rings.ENABLE_AT + START + SETTLE))
        period_jitter, walk = measure_ring.jitter(edges, settled, WORD)
        frequency = (len(edges) - settled - 1) / (edges[-1] - edges[settled])
        power = supply_power(wave, edges[settled], edges[-1], spice.corner()["vdd"])
        figure_of_merit = measure_ring.figure_of_merit(period_jitter / AMPLITUDE, frequency, power)
        voltage = spectra["control_voltage"]
    return {
        "ring_period_jitter_ps": period_jitter / AMPLITUDE * 1e12,
        "ring_walk_word_ps": walk / AMPLITUDE * 1e12,
        "ring_fom_dbc": figure_of_merit,
        "ring_noise_mw": power * 1e3,
        "ring_noise_periods": len(edges) - settled - 1,
        "ring_control_noise_1mhz_nv": float(np.interp(6.0, np.log10(voltage[0]), voltage[1])) * 1e9,
        "ring_control_noise_10mhz_nv": float(np.interp(7.0, np.log10(voltage[0]), voltage[1])) * 1e9,
        "ring_noise_fit_error_pct": 100 * worst,
        "ring_noise_cpu_s": ledger.seconds,
    }
