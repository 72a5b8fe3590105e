"""Transistor lane at one corner: codes from the logic trained on the model, sampler aperture from block runs,
then PRBS7 through the channel."""

import os
import sys
from contextlib import contextmanager

import numpy as np

from benches import logic_cosim, measure, rings, spice, training, wiring
from model import driver, eye, plant, prbs
from model.pulse import PulseError

UI = 500e-12
BITS = 510
SETTLE_BITS = 256
COUNTED_BITS = BITS - SETTLE_BITS
T_ENABLE = 2e-9
# data reaches the samplers once the slave has settled after enable
ARRIVE_AFTER = 24e-9
PRE_STOP = rings.stop_time(ARRIVE_AFTER + 8e-9)
TSTEP = 1e-12
TMAX = rings.LARGEST_STEP
TOLERANCE = "set xtrtol=7"
FINE_MID = 256
SLAVE_TARGET_HZ = 500e6
LAG_ROOM = 24
START_WINDOW_BITS = 64
END_WINDOW_BITS = 128
# one div8 period of the master after it has settled
MASTER_PERIODS = 8
MASTER_STOP = rings.stop_time(ARRIVE_AFTER + 10e-9)

# data start against the sampling instants, in UI (negative: data early)
START_OFFSET_UI = {"typical": -0.15, "slow": 0.15, "fast": -0.15}

# start sweep only (make start-sweep): data start and fine preset moved off the bench's own
START_SHIFT_UI = float(os.environ.get("LANE_START_SHIFT_UI", "0"))
FINE_SHIFT = int(os.environ.get("LANE_FINE_SHIFT", "0"))

DECK = spice.ROOT / "benches/lane.sp"
MASTER_DECK = spice.ROOT / "benches/master.sp"
LATENCY_DECK = spice.ROOT / "benches/latency.sp"
LANE = spice.ROOT / "circuits/lane.spice"
BEHAVIOURAL = bool(os.environ.get("LANE_BEHAVIOURAL"))
BEHAVIOURAL_CELLS = spice.ROOT / "benches/behavioural.spice"

# instance names of the master path in the lane top
MASTER_PATH = ("xcdm", "xfdm", "xbufm", "cwm", "xrepm", "xdiv8")
# the ring pair holds both rings, so each derived top keeps it with the other half held
PAIR = "xpair"
PAIR_PORTS = ("ictl_m", "en_m", "ictl_s", "en_s", "vdd_m", "vdd_s", "vss")
# the master coarse dac, or its reference diode, stays in the lane deck as the load of its lane_bias output
MASTER_LOAD = ("xcdm",)

CLOCKS = [f"v(xlane.ck{k})" for k in range(8)]
SAVE_DATA = ["v(pad_p)", "v(pad_n)", "v(xlane.eq_p)", "v(xlane.eq_n)", "v(clk250)", "i(vsupply)"]
SAVE_DATA += CLOCKS + [f"v(dq{k})" for k in range(8)] + [f"v(fs{k})" for k in range(9)]
SAVE_MASTER = ["v(xlane.mck0)", "i(vmaster)"]


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


TIES = ("xbhi vddl 0 0 vddl vddl hi sky130_fd_sc_hd__buf_2\n"
        "xblo 0 0 0 vddl vddl lo sky130_fd_sc_hd__buf_2")

CODE_PORTS = [("cs", 8), ("fs", 9), ("cm", 8), ("fm", 9)] + [
    (f"t{group}{k}_", 6) for group in "de" for k in range(4)]


def port_codes(codes):
    """Lane code pins: a static bit sits on a tied buffer output, a driven code on its own nets."""
    names = []
    for prefix, width in CODE_PORTS:
        if prefix in codes:
            names += ["hi" if bit else "lo" for bit in bits_of(codes[prefix], width)]
        else:
            names += [f"{prefix}{bit}" for bit in range(width)]
    return " ".join(names)


class Ledger:
    """CPU of the simulator runs booked against the stage that ran them, with the stage's own thread.

    Stages may run side by side, so each counts only its own runs; the bench's Python between the
    stages is in the total alone.
    """

    def __init__(self):
        self.start = spice.cpu_seconds()
        self.stages = {}

    @contextmanager
    def stage(self, name, alone=False):
        """Book the CPU of the block against the stage name.

        A stage that runs alone books every child process it waited for, Icarus included; a stage
        that may run beside another books its simulator runs and its own thread.
        """
        if alone:
            before = spice.cpu_seconds()
            yield
            spent = spice.cpu_seconds() - before
        else:
            with spice.Ledger() as own:
                yield
            spent = own.seconds
        self.stages[name] = self.stages.get(name, 0.0) + spent

    def book(self, stage):
        if stage not in self.stages:
            raise KeyError(f"no stage {stage!r} has run")
        return self.stages[stage]

    def total(self):
        return spice.cpu_seconds() - self.start


def statements(text):
    """SPICE lines with their continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def instance(line):
    fields = line.split()
    return fields[0].lower() if fields else ""


def subcircuit(text, name):
    """Ports and statements of one subcircuit of a netlist."""
    lines = statements(text)
    for index, line in enumerate(lines):
        fields = line.split()
        if instance(line) == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            body = []
            for inner in lines[index + 1:]:
                if instance(inner) == ".ends":
                    return fields[2:], body
                body.append(inner)
    raise spice.SimulationError(f"netlist has no complete subcircuit {name}")


def reference_diode(cells):
    """The coarse DAC's ports and its reference diode, the one device whose drain and gate are its input port."""
    ports, body = subcircuit(cells, "coarse_dac")
    if not ports:
        raise spice.SimulationError("coarse_dac has no ports")
    devices = [line.split("$", 1)[0].split() for line in body if instance(line).startswith("x")]
    diodes = [fields for fields in devices if len(fields) > 5 and fields[1] == fields[2] == ports[0]]
    if len(diodes) != 1 or any(node not in ports for node in diodes[0][1:5]):
        raise spice.SimulationError(f"coarse_dac: {len(diodes)} devices as its reference diode, expected one on its ports")
    return ports, diodes[0]


def stand_in(line, ports, diode):
    """An instance of the coarse DAC replaced by its reference diode on the same nodes."""
    fields = line.split("$", 1)[0].split()
    if len(fields) != len(ports) + 2:
        raise spice.SimulationError(f"{fields[0]}: {len(fields) - 2} nodes on a coarse_dac of {len(ports)} ports")
    nodes = dict(zip(ports, fields[1:-1]))
    return " ".join([f"{fields[0]}_reference"] + [nodes[node] for node in diode[1:5]] + diode[5:])


def pair_ports(cells):
    """Ports of the ring pair as the cell netlist declares them."""
    ports, _ = subcircuit(cells, "ring_pair")
    missing = [port for port in PAIR_PORTS if port not in ports]
    if missing:
        raise spice.SimulationError(f"ring_pair has no port {', '.join(missing)}")
    return ports


def hold_half(line, ports, half, supplies=None):
    """An instance of the ring pair with one half held, its supply, enable and control node on vss.

    A held half on its supply would still draw about 160 uA through its hold devices, so it is
    held unpowered and draws nothing. supplies maps a port of the other half to the node it takes
    in place of the instance's own.
    """
    fields = line.split("$", 1)[0].split()
    if len(fields) != len(ports) + 2:
        raise spice.SimulationError(f"{fields[0]}: {len(fields) - 2} nodes on a ring_pair of {len(ports)} ports")
    nodes = dict(zip(ports, fields[1:-1]))
    nodes.update(supplies or {})
    for port in (f"vdd_{half}", f"en_{half}", f"ictl_{half}"):
        nodes[port] = nodes["vss"]
    return " ".join([fields[0]] + [nodes[port] for port in ports] + [fields[-1]])


def lane_without_master(text, ports, load=None):
    """The lane top with the master path taken out, all but the load that it puts on the lane bias,
    and with the master half of the ring pair held.

    ports are those of the ring pair. With load, the (ports, reference diode) of the coarse DAC, that
    load is the master coarse DAC's reference diode alone. Its output has nowhere to go in this deck,
    so the DC on the lane bias is the same and its cells only cost time.
    """
    kept = []
    pairs = 0
    for line in statements(text):
        name = instance(line)
        if name == PAIR:
            kept.append(hold_half(line, ports, "m"))
            pairs += 1
        elif name.startswith(MASTER_LOAD) and load is not None:
            kept.append(stand_in(line, *load))
        elif not name.startswith(MASTER_PATH) or name.startswith(MASTER_LOAD):
            kept.append(line)
    if pairs != 1:
        raise spice.SimulationError(f"lane top: {pairs} ring pairs, expected one")
    return "\n".join(kept) + "\n"


def master_path(text, ports):
    """The lane bias, the master path and the ring pair of the lane top as subcircuit lane_master.

    The master's devices move to a supply port of their own, vdd_master, appended to the
    lane's ports, so that its current can be added to that of the lane deck. The slave half of
    the ring pair is held unpowered.
    """
    kept = []
    for line in statements(text):
        name = instance(line)
        body = line.split("$", 1)[0]
        if name == ".subckt":
            kept.append(body.replace(".subckt lane ", ".subckt lane_master ", 1).rstrip() + " vdd_master")
        elif name == ".ends":
            kept.append(".ends lane_master")
        elif name == "xbias":
            kept.append(body)
        elif name == PAIR:
            kept.append(hold_half(body, ports, "s", {"vdd_m": "vdd_master"}))
        elif line.strip() == wiring.PLACEHOLDER:
            kept.append(line.strip())
        elif name.startswith(MASTER_PATH):
            kept.append(" ".join("vdd_master" if field == "vdd" else field for field in body.split()))
    if not kept or not kept[0].startswith(".subckt lane_master") or [
            instance(line) for line in kept].count(PAIR) != 1:
        raise spice.SimulationError("lane top: no ring pair found to split the master off")
    return "\n".join(kept) + "\n"


def write_netlists(folder):
    """Derived tops and the levels above the cells, one copy for every run of this bench."""
    (folder / "parents.spice").write_text((spice.ROOT / "circuits/ctle.spice").read_text())
    text = LANE.read_text()
    cells = (BEHAVIOURAL_CELLS if BEHAVIOURAL else folder / "cells.spice").read_text()
    ports = pair_ports(cells)
    load = None if BEHAVIOURAL else reference_diode(cells)
    (folder / "lane_slave.spice").write_text(wiring.expand(lane_without_master(text, ports, load), cells))
    (folder / "lane_master.spice").write_text(wiring.expand(master_path(text, ports), cells))


def substitute(template, pairs):
    for key, value in pairs:
        template = template.replace(key, value)
    return template


def cells():
    return "$ROOT/benches/behavioural.spice" if BEHAVIOURAL else "cells.spice"


def parents():
    return "" if BEHAVIOURAL else ".include parents.spice"


def deck_text(codes, driver_lines, logic, stop, save, tolerance=TOLERANCE):
    return substitute(DECK.read_text(), (
        ("$OPERATING_POINT_OPTIONS", spice.operating_point_options()),
        ("$PARENTS", parents()), ("$CELLS", cells()), ("$DRIVER", driver_lines), ("$TIES", TIES),
        ("$LOGIC", logic), ("$PORT_CODES", port_codes(codes)), ("$T_ENABLE", f"{T_ENABLE:.4e}"),
        ("$TSTEP", f"{TSTEP:.3e}"), ("$TMAX", f"{TMAX:.3e}"), ("$TSTOP", f"{stop:.7e}"),
        ("$SAVE", " ".join(save)), ("$VDD", f"{spice.corner()['vdd']:g}"),
        ("$TOLERANCE", tolerance)))


def idle_driver():
    return ("vdrive_p drive_p 0 0\nvdrive_n drive_n 0 0\n"
            "xdrv drive_p drive_n far_p far_n 0 driver")


def data_driver(bits, start):
    return driver.sources(bits, start) + "xdrv drive_p drive_n far_p far_n 0 driver"


def latency(folder):
    """Driver boundary to crossing of the equaliser output, from a 1010 pattern, in a run of the front end alone,
    and the equaliser's output common mode over the pattern."""
    pattern = [0] * 4 + [1, 0] * 16
    start = 1e-9
    stop = rings.stop_time(start + (len(pattern) + 4) * UI + 8e-9)
    text = substitute(LATENCY_DECK.read_text(), (
        ("$CELLS", cells()), ("$PARENTS", parents()), ("$DRIVER", data_driver(pattern, start)),
        ("$TSTOP", f"{stop:.7e}"), ("$TSTEP", f"{TSTEP:.3e}"), ("$TMAX", f"{TMAX:.3e}")))
    spice.run(text, folder, "latency")
    wave = measure.read_wrdata(folder / "latency.txt", ["v(eq_p)", "v(eq_n)"])
    diff = wave["v(eq_p)"] - wave["v(eq_n)"]
    first = start + 4 * UI
    band = 0.3 * float(np.max(np.abs(diff)))
    rising = measure.transitions(wave["time"], diff, 0.0, band, "rise")
    rising = rising[rising > first]
    if rising.size < 8:
        raise spice.SimulationError("latency run: too few crossings at the equaliser output")
    coarse = rising[0] - first
    # later crossings, folded on to the 0-to-1 boundaries of the pattern (every second bit)
    boundaries = first + 2 * UI * np.round((rising[4:] - first - coarse) / (2 * UI))
    common = measure.common_mode(wave["time"], wave["v(eq_p)"], wave["v(eq_n)"], rising[4], rising[-1])
    return coarse + float(np.mean(rising[4:] - boundaries - coarse)), common


def slave_frequency(wave, periods=6):
    """Over the last whole periods of ck0, leaving the first edges after enable out."""
    vdd = spice.corner()["vdd"]
    rising = measure.crossings(wave["time"], wave["v(xlane.ck0)"], vdd / 2, "rise")
    if rising.size < periods + 3:
        raise spice.SimulationError("the slave ring gave too few clock edges")
    return measure.frequency(wave["time"], wave["v(xlane.ck0)"], vdd / 2, periods, skip=rising.size - periods - 1)


def clock_edges(wave, phases):
    """Mid-rail rising crossings of the given slave clock phases, merged and sorted."""
    vdd = spice.corner()["vdd"]
    return np.sort(np.concatenate([measure.crossings(wave["time"], wave[f"v(xlane.ck{k})"], vdd / 2, "rise")
                                   for k in phases]))


def prerun(folder, codes, logic, name, tolerance=TOLERANCE):
    """Clock-only run of the lane deck: edge-clock crossings and slave frequency."""
    text = deck_text(codes, idle_driver(), logic, PRE_STOP, CLOCKS, tolerance)
    spice.run(text, folder, name)
    wave = measure.read_wrdata(folder / "lane.txt", CLOCKS)
    return wave, clock_edges(wave, (1, 3, 5, 7)), slave_frequency(wave)


def master_run(folder, codes):
    """The master path with its lane bias, same codes and enables: frequency and supply current."""
    vdd = spice.corner()["vdd"]
    text = substitute(MASTER_DECK.read_text(), (
        ("$OPERATING_POINT_OPTIONS", spice.operating_point_options()), ("$CELLS", cells()), ("$PARENTS", parents()),
        ("$TIES", TIES), ("$PORT_CODES", port_codes(codes)), ("$T_ENABLE", f"{T_ENABLE:.4e}"),
        ("$TSTEP", f"{TSTEP:.3e}"), ("$TMAX", f"{TMAX:.3e}"), ("$TSTOP", f"{MASTER_STOP:.7e}"),
        ("$SAVE", " ".join(SAVE_MASTER)), ("$VDD", f"{vdd:g}")))
    spice.run(text, folder, "master")
    wave = measure.read_wrdata(folder / "master.txt", SAVE_MASTER)
    t = wave["time"]
    rising = measure.crossings(t, wave["v(xlane.mck0)"], vdd / 2, "rise")
    if rising.size < MASTER_PERIODS + 3:
        raise spice.SimulationError("the master ring gave too few clock edges")
    window = rising[-MASTER_PERIODS - 1], rising[-1]
    _, current = measure.energy_per_bit(t, -wave["i(vmaster)"], vdd, window[0], window[1], UI)
    return MASTER_PERIODS / (window[1] - window[0]), current


def cosim_logic(folder, preset):
    """The slave-loop logic in Icarus; held in reset through a pre-run, released as the data arrives.

    The d_cosim outputs are still low at the operating point, and the fine DAC's reference node
    settles in about 0.6 us, so a code that arrived after time zero would leave the reference at
    code 0 for the whole deck. A standard-cell mux therefore puts the preset on the fine pins from
    the operating point on, for as long as the logic is held in reset.
    """
    if not 0 <= preset < 1 << 9:
        raise measure.MeasureError(f"fine preset {preset} does not fit 9 bits")
    logic_cosim.build(folder, lock_count=SETTLE_BITS // 32)
    vdd = spice.corner()["vdd"]
    preset_bits = ["hi" if bit else "lo" for bit in bits_of(preset, 9)]
    preset_pins = " ".join(preset_bits)
    hold_muxes = [f"xhold{k} {pin} fine_logic{k} cdr_rst_n 0 0 vddl vddl fs{k} sky130_fd_sc_hd__mux2_1"
                  for k, pin in enumerate(preset_bits)]

    def logic(hold=True, release=None):
        if hold:
            source = "vcdr cdr_src 0 0"
        else:
            source = f"vcdr cdr_src 0 pwl(0 0 {release:.5e} 0 {release + 100e-12:.5e} {vdd:g})"
        return "\n".join([
            ".include $ROOT/benches/logic_cosim.spice",
            source,
            "xbcdr cdr_src 0 0 vddl vddl cdr_rst_n sky130_fd_sc_hd__buf_2",
            "xlogic clk250 cdr_rst_n " + " ".join(f"dq{k}" for k in range(8)) + " "
            + " ".join(f"eq{k}" for k in range(8)) + " " + preset_pins + " "
            + " ".join(f"fine_logic{k}" for k in range(9)) + " clk_word tracking vddl 0 logic_cosim",
            *hold_muxes])
    return logic


def plant_parameters(folder, ledger):
    """The model's parameters from this corner's block runs, or None for the behavioural lane."""
    if BEHAVIOURAL:
        return None
    with ledger.stage("parameters"):
        model = training.parameters(folder / "training")
    print(f"cpu_s_parameters = {ledger.book('parameters'):.1f}")
    return model


def lane_codes(folder, ledger, model):
    """Static codes and the first fine preset, fixed for the behavioural lane and otherwise found by the
    training logic on this corner's model. Returns the codes and the first training."""
    if BEHAVIOURAL:
        codes = {"cs": 128, "cm": 128, "fm": 117}
        codes.update({f"t{group}{k}_": 32 for group in "de" for k in range(4)})
        return codes, {"fine": FINE_MID}
    with ledger.stage("train", alone=True):
        first = training.train(folder / "training", model)
    print(f"cpu_s_train = {ledger.book('train'):.1f}")
    codes = {"cs": first["slave_coarse"], "cm": first["master_coarse"], "fm": rings.MASTER_FINE}
    for k in range(4):
        codes[f"td{k}_"] = first["trims"][k]
        codes[f"te{k}_"] = first["trims"][4 + k]
    return codes, first


def sampler_aperture(folder, common):
    """Aperture delay and width of the sampler at this corner, in seconds, at the equaliser's common mode."""
    if BEHAVIOURAL:
        # the behavioural sampler decides at its clock crossing
        return 0.0, 0.0
    from benches import aperture

    figures = aperture.measure(folder / "aperture", common)
    delay, width = float(figures["delay_s"]), float(figures["width_s"])
    if not (np.isfinite(delay) and np.isfinite(width)) or not 0 <= delay < 2 * UI:
        raise measure.MeasureError(f"sampler aperture delay {delay:g} s is not usable")
    return delay, width


def sampler_load(folder):
    """Input capacitance of the eight samplers, in fF, from the sampler run that the training's parameters made."""
    log = folder / "training" / "sampler.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no sampler run to take the input capacitance from")
    cin = spice.parse_figures(log.read_text()).get("sampler_cin_ff")
    if cin is None or not np.isfinite(cin) or cin <= 0:
        raise measure.MeasureError(f"{log}: no usable sampler_cin_ff")
    return 8 * cin


def model_agreement(folder, aperture_width, sent, start, instants, expected):
    """The model's eye on the data run's bits, start and sampling instants, noise off, through the pulse
    response of the front end at this corner weighted by the sampler's aperture."""
    from benches import lane_model

    sub = folder / "pulse"
    sub.mkdir(parents=True, exist_ok=True)
    spice.prepare(sub)
    response = lane_model.pulse_run(sub, sampler_load(folder)).weighted(aperture_width)
    return response, eye.lane_figures(response, sent, start, instants, expected)


def received_bits(wave, vdd):
    t = wave["time"]
    instants = measure.crossings(t, wave["v(clk250)"], vdd / 2, "rise") - 20e-12
    instants = instants[instants > t[0]]
    words = [measure.sample(t, wave[f"v(dq{k})"], instants) > vdd / 2 for k in range(8)]
    return instants, np.array(words, dtype=np.int8).T.reshape(-1)


def write_eye(path, t, diff, instants, window):
    """Equaliser output of the counted window folded on the data instants, two UI wide, for the eye plot."""
    inside = (t > window[0]) & (t < window[1])
    times, values = t[inside], diff[inside]
    after = np.clip(np.searchsorted(instants, times), 1, instants.size - 1)
    rows = []
    for reference in (instants[after - 1], instants[after]):
        phase = times - reference
        keep = np.abs(phase) <= UI
        rows.append(np.column_stack([phase[keep] * 1e12, values[keep] * 1e3]))
    table = np.vstack(rows)
    np.savetxt(path, table, fmt="%.2f", delimiter=",", header="phase_ps,diff_mv", comments="")


def compare_tolerance():
    """Clock edges of the count deck at xtrtol=7 and at the tolerance that ngspice picks for XSPICE devices."""
    folder = spice.run_dir()
    spice.prepare(folder)
    write_netlists(folder)
    vdd = spice.corner()["vdd"]
    ledger = Ledger()
    codes, first = lane_codes(folder, ledger, plant_parameters(folder, ledger))
    logic = cosim_logic(folder, first["fine"])
    runs = {}
    for name, tolerance in (("xtrtol7", TOLERANCE), ("trtol1", "")):
        with ledger.stage(name, alone=True):
            wave, _, hz = prerun(folder, codes, logic(hold=True), f"tolerance_{name}", tolerance)
        edges = [measure.crossings(wave["time"], wave[clock], vdd / 2, "rise") for clock in CLOCKS]
        runs[name] = edges, hz
        print(f"time_points_{name} = {wave['time'].size}")
        print(f"slave_mhz_{name} = {hz / 1e6:.4f}")
        print(f"cpu_s_{name} = {ledger.book(name):.1f}")
    shifts = []
    for loose, tight in zip(runs["xtrtol7"][0], runs["trtol1"][0]):
        if loose.size != tight.size or loose.size == 0:
            raise measure.MeasureError(f"the two runs give {loose.size} and {tight.size} edges on one phase")
        shifts.append(loose - tight)
    shifts = np.concatenate(shifts)
    print(f"edge_shift_max_ps = {np.max(np.abs(shifts)) * 1e12:.3f}")
    print(f"edge_shift_mean_ps = {np.mean(shifts) * 1e12:.3f}")
    print(f"slave_shift_ppm = {(runs['xtrtol7'][1] / runs['trtol1'][1] - 1) * 1e6:.1f}")


def main():
    folder = spice.run_dir()
    spice.prepare(folder)
    write_netlists(folder)
    corner = spice.corner()
    vdd = corner["vdd"]
    ledger = Ledger()

    # the model's parameters, and beside them the latency and the sampler's aperture, which need no code
    def front_end():
        with ledger.stage("latency"):
            delay, common = latency(folder)
        with ledger.stage("aperture"):
            return (delay, common) + sampler_aperture(folder, common)

    model, (delay, common, aperture_delay, aperture_width) = spice.parallel(
        lambda: plant_parameters(folder, ledger), front_end)
    # codes from the logic trained on the model
    codes, first = lane_codes(folder, ledger, model)
    print("# static codes " + " ".join(f"{name}={value}" for name, value in codes.items()))
    print(f"master_coarse = {codes['cm']}")
    print(f"slave_coarse = {codes['cs']}")
    for k in range(4):
        print(f"trim_data_{k} = {codes[f'td{k}_']}")
        print(f"trim_edge_{k} = {codes[f'te{k}_']}")
    print(f"slave_fine_first = {first['fine']}")

    print(f"latency_ns = {delay * 1e9:.4f}")
    print(f"equaliser_common_mode_v = {common:.4f}")
    print(f"cpu_s_latency = {ledger.book('latency'):.1f}")

    print(f"sampler_aperture_delay_ps = {aperture_delay * 1e12:.2f}")
    print(f"sampler_aperture_width_ps = {aperture_width * 1e12:.2f}")
    print(f"cpu_s_aperture = {ledger.book('aperture'):.1f}")

    # slave count at the first codes, then the preset again on the scaled model
    # the count is the pre-run deck itself, with its stop and periods, because the slave still creeps
    # by several hundred ppm in the first 20 ns after enable and a shorter count misreads it.
    with ledger.stage("count", alone=True):
        logic = cosim_logic(folder, first["fine"])
        _, edges, count_hz = prerun(folder, codes, logic(hold=True), "count")
    print(f"slave_count_mhz = {count_hz / 1e6:.4f}")
    print(f"cpu_s_count = {ledger.book('count'):.1f}")
    fine, slave_hz, model_hz = first["fine"], count_hz, None
    if not BEHAVIOURAL:
        unscaled_hz = training.model_slave_hz(model, first)
        count_error = training.count_error_ppm(count_hz, unscaled_hz)
        print(f"slave_count_model_mhz = {unscaled_hz / 1e6:.4f}")
        print(f"count_error_ppm = {count_error:.1f}")
        print(f"count_error_abs_ppm = {abs(count_error):.1f}")
        with ledger.stage("retrain", alone=True):
            again = training.retrain(folder / "training", model, count_hz, first)
        fine, model_hz = again["fine"], again["slave_hz"]
        print(f"slave_scale_ppm = {(again['ratio'] - 1) * 1e6:.1f}")
        print(f"cpu_s_retrain = {ledger.book('retrain'):.1f}")
    if FINE_SHIFT:
        fine += FINE_SHIFT
        print(f"fine_shift = {FINE_SHIFT}")
    print(f"slave_fine_code = {fine}")

    # clock-only pre-run at the final codes, which is the count when the preset stayed
    with ledger.stage("prerun", alone=True):
        if fine != first["fine"]:
            logic = cosim_logic(folder, fine)
            _, edges, slave_hz = prerun(folder, codes, logic(hold=True), "prerun")
        else:
            print("# the preset stayed at the counted code, so the count is the pre-run")
    print(f"slave_mhz = {slave_hz / 1e6:.4f}")
    print(f"slave_target_mhz = {SLAVE_TARGET_HZ / 1e6:.4f}")
    print(f"slave_error_ppm = {(slave_hz / SLAVE_TARGET_HZ - 1) * 1e6:.1f}")
    # the model was scaled to the count, so this is zero whenever the preset stayed
    if model_hz is not None:
        print(f"slave_model_mhz = {model_hz / 1e6:.4f}")
        print(f"slave_prerun_mhz = {slave_hz / 1e6:.4f}")
        print(f"prerun_error_ppm = {training.count_error_ppm(slave_hz, model_hz):.1f}")
    print(f"cpu_s_prerun = {ledger.book('prerun'):.1f}")

    # data boundaries on the edge samplers' instants, shifted by the start offset
    offset_ui = START_OFFSET_UI.get(corner["name"], 0.0) + START_SHIFT_UI
    instants = edges + aperture_delay
    usable = instants[(instants + offset_ui * UI > ARRIVE_AFTER) & (instants < PRE_STOP - 2e-9)]
    if usable.size == 0:
        raise spice.SimulationError("pre-run too short for the data start")
    arrival = usable[0] + offset_ui * UI
    start = arrival - delay
    sent = prbs.bits(BITS)
    stop = rings.stop_time(arrival + (BITS + LAG_ROOM) * UI + 4e-9)
    print(f"start_offset_ui = {offset_ui:.3f}")

    text = deck_text(codes, data_driver(sent, start), logic(hold=False, release=arrival), stop, SAVE_DATA)

    def master():
        with ledger.stage("master"):
            return master_run(folder, codes)

    def data():
        with ledger.stage("data"):
            spice.run(text, folder, "data")

    # the master path in its own deck, beside the data run
    (master_hz, master_current), _ = spice.parallel(master, data)
    print(f"master_mhz = {master_hz / 1e6:.4f}")
    print(f"master_offset_pct = {100 * (master_hz / slave_hz - 1):.3f}")
    print(f"master_ma = {master_current * 1e3:.3f}")
    print(f"cpu_s_master = {ledger.book('master'):.1f}")
    cpu_data = ledger.book("data")
    print(f"cpu_s_data = {cpu_data:.1f}")

    wave = measure.read_wrdata(folder / "lane.txt", SAVE_DATA)
    t = wave["time"]

    # bits
    words, received = received_bits(wave, vdd)
    received = received[np.repeat(words > arrival, 8)]
    lag, compared, errors = measure.align_and_count(received[SETTLE_BITS:], sent[SETTLE_BITS:],
                                                     LAG_ROOM, count=COUNTED_BITS)
    print(f"bits = {compared}")
    print(f"errors = {errors}")
    print(f"lag_bits = {lag}")

    # eye at the sampler input, data samplers of the counted window
    diff = wave["v(xlane.eq_p)"] - wave["v(xlane.eq_n)"]
    window = (arrival + SETTLE_BITS * UI, arrival + BITS * UI)
    data_instants = clock_edges(wave, (0, 2, 4, 6)) + aperture_delay
    data_instants = data_instants[(data_instants > window[0]) & (data_instants < window[1])]
    index = np.floor((data_instants - arrival) / UI).astype(int)
    bits_at = np.asarray(sent)[index]
    values = measure.sample(t, diff, data_instants)
    print(f"eye_height_mv = {measure.eye_height(values, bits_at) * 1e3:.3f}")
    write_eye(folder / "eye.csv", t, diff, data_instants, window)
    early, late, total = measure.eye_margin(t, diff, data_instants, bits_at, 0.0, eye.MARGIN_STEP)
    print(f"margin_ps = {total * 1e12:.1f}")
    print(f"margin_early_ps = {early * 1e12:.1f}")
    print(f"margin_late_ps = {late * 1e12:.1f}")

    # model on the same bits, window and instants
    if BEHAVIOURAL:
        print("# no model agreement on the behavioural lane")
    else:
        with ledger.stage("pulse"):
            response, agreement = model_agreement(folder, aperture_width, sent, start, data_instants, bits_at)
        height = measure.eye_height(values, bits_at)
        grid = np.arange(window[0], window[1], 5e-12)
        write_eye(folder / "eye_model.csv", grid, response.superpose(sent, start, grid), data_instants, window)
        print(f"eye_height_model_mv = {agreement['eye_height'] * 1e3:.3f}")
        print(f"margin_model_ps = {agreement['margin'] * 1e12:.1f}")
        print(f"margin_model_early_ps = {agreement['margin_early'] * 1e12:.1f}")
        print(f"margin_model_late_ps = {agreement['margin_late'] * 1e12:.1f}")
        sides = eye.margin_agreement(agreement["margin_early"], agreement["margin_late"], early, late)
        print(f"eye_height_error_pct = {eye.error_pct(agreement['eye_height'], height):.2f}")
        print(f"margin_total_error_pct = {eye.error_pct(agreement['margin'], total):.2f}")
        print(f"margin_early_error_pct = {sides['early_error_pct']:.2f}")
        print(f"margin_late_error_pct = {sides['late_error_pct']:.2f}")
        print(f"margin_centre_offset_ps = {sides['centre_offset'] * 1e12:.2f}")
        print(f"margin_error_pct = {sides['error_pct']:.2f}")
        print(f"cpu_s_pulse = {ledger.book('pulse'):.1f}")

    # phase pulled in by the loop, against a frozen fine code at the pre-run frequency
    edge_instants = clock_edges(wave, (1, 3, 5, 7)) + aperture_delay
    phase_start, centre_start = measure.phase_error(t, diff, edge_instants, arrival,
                                                    arrival + START_WINDOW_BITS * UI, UI)
    phase_end, centre_end = measure.phase_error(t, diff, edge_instants, arrival + (BITS - END_WINDOW_BITS) * UI,
                                                arrival + BITS * UI, UI)
    drift = measure.frozen_drift(slave_hz, SLAVE_TARGET_HZ, (centre_end - centre_start) / UI)
    print(f"phase_start_ui = {phase_start:.4f}")
    print(f"phase_end_ui = {phase_end:.4f}")
    print(f"phase_end_abs_ui = {abs(phase_end):.4f}")
    print(f"phase_frozen_drift_ui = {drift:.4f}")
    print(f"phase_frozen_end_ui = {phase_start + drift:.4f}")
    print(f"phase_pulled_ui = {measure.pulled_phase(phase_start, phase_end, drift):.4f}")

    # fine code from the release on, read a word-clock cycle apart
    fine_codes = measure.decode_code(t, [wave[f"v(fs{k})"] for k in range(9)], words, vdd / 2)
    travel = fine_codes[words > arrival] - fine
    print("# fine code by word " + " ".join(str(code) for code in fine_codes[words > arrival][::4]))
    np.savetxt(folder / "fine.csv", np.column_stack([(words - arrival) / UI, fine_codes]), fmt="%.1f %d",
               header="bits_after_arrival fine_code", comments="")
    print(f"fine_travel_min = {travel.min()}")
    print(f"fine_travel_max = {travel.max()}")
    print(f"fine_travel_end = {travel[-1]}")

    # supply and input, the master deck's current added
    energy, current = measure.energy_per_bit(t, -wave["i(vsupply)"], vdd, window[0], window[1], UI)
    energy_master = master_current * vdd * UI
    print(f"energy_pj = {(energy + energy_master) * 1e12:.3f}")
    print(f"energy_master_pj = {energy_master * 1e12:.3f}")
    print(f"supply_ma = {(current + master_current) * 1e3:.3f}")
    mean_in = measure.mean_differential(t, wave["v(pad_p)"], wave["v(pad_n)"], window[0], window[1])
    print(f"mean_input_mv = {mean_in * 1e3:.3f}")
    print(f"cpu_s_per_bit = {cpu_data / (stop / UI):.4f}")
    print(f"cpu_s_total = {ledger.total():.1f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["tolerance"]:
            compare_tolerance()
        else:
            main()
    except (spice.SimulationError, measure.MeasureError, training.TrainingError, plant.PlantError, OSError,
            KeyError, PulseError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
