"""Lane logic trained on the word-level plant, parameterised from block runs at the bench's corner."""

import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from cocotb_tools.runner import get_results, get_runner

from benches import logic, measure, offset, rings, spice
from model import plant

SLAVE_TARGET_HZ = 500e6
MASTER_TARGET_HZ = 487.5e6
# the master's control current at the bottom code lies about 3 % under the slave's
CURVE_MARGIN = (0.95, 1.01)
FINE_SWEEP_STEP = 32
FINE_SWEEP_TOP = 512
FINE_POINTS = tuple(range(0, FINE_SWEEP_TOP, FINE_SWEEP_STEP)) + (511,)
SAMPLERS = 8
TRIM_TOP = 63
TRIM_FIGURES = ("sampler_trim_range_low_mv", "sampler_trim_range_high_mv")
START_UI = 0.15
# the buffered runs skip the first 12 ns after enable, which read up to 500 ppm fast at the slow
# corner, because the lane counts its slave 24 to 30 ns after enable
SETTLED_SKIP = 6
SETTLED_PERIODS = 6
# the settled runs set the model's absolute frequencies, so they run where the ring has converged in the
# step. at the lane's 10 ps the ring alone reads 130 to 150 ppm below its 5 ps figure (550 ppm at 20 ps),
# while the busier lane deck takes shorter steps between its largest and lands between the two.
SETTLED_STEP = 5e-12

RAMP_MARK = "* trimmed ramp"
TEST_MODULE = "training_run"


class TrainingError(RuntimeError):
    pass


def ring_curve(currents, frequencies):
    """Frequency against control current, a monotonic cubic in log frequency and log current through
    the ring's transient points, refused outside them."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.shape != frequencies.shape or currents.size < 2:
        raise measure.MeasureError("ring curve needs matching currents and frequencies, at least two")
    if np.any(np.diff(currents) <= 0) or np.any(np.diff(frequencies) <= 0) or currents[0] <= 0:
        raise measure.MeasureError("ring curve does not rise with control current")
    fit = PchipInterpolator(np.log(currents), np.log(frequencies))

    def at(current):
        current = np.asarray(current, dtype=float)
        if np.any(current < currents[0]) or np.any(current > currents[-1]):
            raise measure.MeasureError(f"control current outside the ring curve, {currents[0]:g} to {currents[-1]:g} A")
        return np.exp(fit(np.log(current)))

    return at


def fine_currents(folder, coarse):
    """Control current in A at one coarse code for each of FINE_POINTS, by a DC sweep with the ring held."""
    vdd = spice.corner()["vdd"]
    sources = "\n".join(f"vc{k} c{k} 0 {vdd * ((coarse >> k) & 1)}" for k in range(8))
    extra = {"CODES": sources, "VDD": str(vdd), "TOP": str(FINE_SWEEP_TOP), "STEP": str(FINE_SWEEP_STEP),
             "WAVE": "fine_currents.txt", "SWEEP_OPTIONS": rings.sweep_options()}
    spice.run(spice.ROOT / "benches/fine_currents.sp", folder, "fine_currents", extra=extra)
    currents = read_fine_sweep(Path(folder) / "fine_currents.txt")
    if np.any(np.diff(currents) <= 0):
        raise measure.MeasureError(f"control current does not rise with the fine code at coarse code {coarse}")
    return currents


def read_fine_sweep(path):
    """Currents of the fine sweep at FINE_POINTS, from a wrdata file of the swept code and the current."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != len(FINE_POINTS) + 1 or any(len(fields) != 2 for fields in rows):
        raise measure.MeasureError(f"{path}: expected a header and {len(FINE_POINTS)} rows of two columns")
    try:
        data = np.array([[float(field) for field in fields] for fields in rows[1:]])
    except ValueError:
        raise measure.MeasureError(f"{path}: not a number") from None
    # the deck holds the sweep's last point at the top code
    swept = list(range(0, FINE_SWEEP_TOP + 1, FINE_SWEEP_STEP))
    if not np.array_equal(np.rint(data[:, 0]), swept) or not np.all(np.isfinite(data[:, 1])) or np.any(data[:, 1] <= 0):
        raise measure.MeasureError(f"{path}: the sweep does not hold a current at each of the fine codes")
    return data[:, 1]


def trim_offsets(codes, low_mv, high_mv):
    """Sampler offsets that put the plant's search on the codes that the offset deck found.

    The deck's search keeps a code whose decision is a one, so each offset lies between the
    trim level of its code and that of the next. Half a step above the code's level is used.
    """
    if len(codes) != SAMPLERS or any(not 0 <= code <= TRIM_TOP for code in codes):
        raise measure.MeasureError(f"need {SAMPLERS} trim codes from 0 to {TRIM_TOP}, got {codes}")
    if not high_mv > low_mv:
        raise measure.MeasureError(f"trim range {low_mv} to {high_mv} mV does not rise with the code")
    step = (high_mv - low_mv) / TRIM_TOP
    return [low_mv + (code + 0.5) * step for code in codes]


def trim_search(deck):
    """The offset deck up to its final trim codes, without the trimmed ramp that only the offset bench reads."""
    head, mark, _ = deck.partition(RAMP_MARK)
    if not mark or "\n.control\n" not in head or "trim_code_" not in head:
        raise spice.SimulationError("offset deck: no trim search ahead of a trimmed ramp")
    return head + ".endc\n.end\n"


def nearest(frequencies, target):
    return int(np.argmin(np.abs(np.log(np.asarray(frequencies) / target))))


def parameters(folder):
    """The plant's parameter set at the bench's corner, from ring, offset and sampler block runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.prepare(folder)

    def rings_part():
        # slave control current at every coarse code, and at every 32nd fine code where it runs near 500 MHz
        slave_current = rings.dac_currents(folder, rings.FINE_MID, f"sweep_fine{rings.FINE_MID}")
        low, high = slave_current.min() * CURVE_MARGIN[0], slave_current.max() * CURVE_MARGIN[1]
        points = np.geomspace(low, high, rings.CURVE_POINTS)
        curve = ring_curve(points, rings.curve(folder, points))
        slave = curve(slave_current)
        coarse = nearest(slave, SLAVE_TARGET_HZ)
        fine_current = fine_currents(folder, coarse)
        fine_hz = curve(fine_current)
        fine_ratio = fine_hz / fine_hz[FINE_POINTS.index(rings.FINE_MID)]

        # the master's fine code takes the same share of the control current at every coarse code
        middle = fine_current[FINE_POINTS.index(rings.FINE_MID)]
        share = np.interp(rings.MASTER_FINE, FINE_POINTS, fine_current) / middle
        master = curve(slave_current * share)

        # both rings with eight clock buffers on every phase, the slave at the code where the curve puts
        # the FLL and the master at the code nearest the FLL's aim once the buffers' load is known
        slave_coarse = nearest(master, MASTER_TARGET_HZ)
        settled = dict(buffers=True, skip=SETTLED_SKIP, periods=SETTLED_PERIODS, step=SETTLED_STEP)
        slave_run = rings.ring_run(folder, slave_coarse, rings.FINE_MID, "slave_buffered",
                                   guess_hz=slave[slave_coarse], **settled)["frequency"]
        master_coarse = nearest(master * slave_run / slave[slave_coarse], MASTER_TARGET_HZ)
        master_run = rings.ring_run(folder, master_coarse, rings.MASTER_FINE, "master_buffered",
                                    guess_hz=master[master_coarse], **settled)["frequency"]

        return slave, master, fine_ratio, slave_coarse, slave_run, master_coarse, master_run

    def samplers_part():
        # samplers at zero differential, mismatch off as in the lane
        search = spice.run(trim_search(offset.DECK.read_text()), folder, "offset",
                           expect=[f"trim_code_{k}" for k in range(SAMPLERS)])
        trims = [int(round(search[f"trim_code_{k}"])) for k in range(SAMPLERS)]
        sampler = spice.run(spice.ROOT / "benches/sampler.sp", folder, "sampler", extra={"FULL": "0"},
                            expect=TRIM_FIGURES)
        return trims, sampler

    # the rings and the samplers share no figure, so their runs go side by side
    (slave, master, fine_ratio, slave_coarse, slave_run, master_coarse, master_run), (trims, sampler) = \
        spice.parallel(rings_part, samplers_part)
    trim_low, trim_high = (sampler[name] for name in TRIM_FIGURES)

    return plant.check({
        "corner": spice.corner_name(),
        "master_hz": [float(hz) for hz in master * master_run / master[master_coarse]],
        "slave_hz": [float(hz) for hz in slave * slave_run / slave[slave_coarse]],
        "fine_codes": list(FINE_POINTS),
        "fine_ratio": [float(ratio) for ratio in fine_ratio],
        "trim_low_mv": trim_low,
        "trim_high_mv": trim_high,
        "mismatch_pct": 0.0,
        "dnl_code": rings.FINE_MID,
        "dnl_lsb": 0.0,
        "offsets_mv": trim_offsets(trims, trim_low, trim_high),
        "data_ppm": 0.0,
        "start_ui": START_UI,
        "buffered_slave_code": slave_coarse,
        "buffered_slave_hz": slave_run,
        "curve_slave_hz": float(slave[slave_coarse]),
        "buffered_master_code": master_coarse,
        "buffered_master_hz": master_run,
        "curve_master_hz": float(master[master_coarse]),
        "offset_deck_trims": trims,
    })


def _run(folder, parameters, slave_scale=1.0):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "training_parameters.json"
    results = folder / "training_results.json"
    source.write_text(json.dumps(plant.check(parameters), indent=1) + "\n")
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=[logic.HERE / "tb_lane.sv", *logic.RTL], hdl_toplevel="tb_lane", build_dir=build,
                 timescale=("1ps", "1fs"), build_args=["-g2012"], log_file=folder / "build.log")
    # the runner hands its own sys.path to the simulator's Python
    for path in (str(logic.ROOT), str(logic.HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    xml = runner.test(test_module=TEST_MODULE, hdl_toplevel="tb_lane", build_dir=build, test_dir=folder,
                      extra_env={"TRAINING_PARAMETERS": str(source), "TRAINING_RESULTS": str(results),
                                 "TRAINING_SLAVE_SCALE": repr(float(slave_scale))},
                      log_file=folder / "training.log")
    tests, failed = get_results(xml)
    if tests != 1 or failed:
        raise TrainingError(f"the training run failed, see {folder / 'training.log'}")
    return read_results(results)


def read_results(path):
    """Codes and figures that the training run wrote, refused when incomplete or not trained."""
    path = Path(path)
    if not path.is_file():
        raise TrainingError(f"{path}: the training run wrote nothing")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TrainingError(f"{path}: {error}") from None
    keys = ("trained", "master_coarse", "slave_coarse", "fine", "trims", "rails", "timeouts", "slave_hz")
    if not isinstance(results, dict) or any(key not in results for key in keys):
        raise TrainingError(f"{path}: not a training result")
    if not results["trained"] or results["timeouts"]:
        raise TrainingError(f"{path}: training ended in state {results.get('state')} "
                            f"with time-outs {results['timeouts']!r}")
    if len(results["trims"]) != SAMPLERS or not math.isfinite(results["slave_hz"]) or results["slave_hz"] <= 0:
        raise TrainingError(f"{path}: garbled codes or slave frequency")
    return results


def train(folder, parameters):
    """Codes that the training logic settles on with the plant of this parameter set."""
    return _run(Path(folder) / "train", parameters)


def slave_ratio(measured_hz, model_hz):
    """Factor that takes the model's slave on to the transistor slave counted at the same codes."""
    if not (math.isfinite(measured_hz) and math.isfinite(model_hz)) or measured_hz <= 0 or model_hz <= 0:
        raise measure.MeasureError(f"slave frequencies must be positive, got {measured_hz} and {model_hz}")
    return measured_hz / model_hz


def model_slave_hz(parameters, codes):
    """The unscaled model's slave at the slave coarse and fine codes of a training result."""
    return plant.Rings(parameters).slave_hz(codes["slave_coarse"], codes["fine"])


def count_error_ppm(measured_hz, model_hz):
    """Counted slave against the model's slave at the same codes, positive where the count runs fast."""
    return (slave_ratio(measured_hz, model_hz) - 1) * 1e6


def retrain(folder, parameters, measured_slave_hz, at_codes):
    """The preset again, on the plant whose slave is scaled to the count at the first codes.

    The run repeats the first training, which must end on the same codes, then scales the slave
    and reruns the preset alone through a relock that times out, so the FLL's code and the trims
    stay as they were.
    """
    ratio = slave_ratio(measured_slave_hz, model_slave_hz(parameters, at_codes))
    results = _run(Path(folder) / "retrain", parameters, ratio)
    first = results.get("first", {})
    for key in ("master_coarse", "slave_coarse", "fine", "trims"):
        if first.get(key) != at_codes[key]:
            raise TrainingError(f"the repeated training ended on {key} {first.get(key)}, not {at_codes[key]}")
    for key in ("master_coarse", "slave_coarse", "trims"):
        if results[key] != at_codes[key]:
            raise TrainingError(f"retraining moved {key} from {at_codes[key]} to {results[key]}")
    results["ratio"] = ratio
    return results


def main():
    folder = spice.run_dir().resolve()
    start = spice.cpu_seconds()
    found = parameters(folder / "parameters")
    cpu_parameters = spice.cpu_seconds() - start
    (folder / "plant.json").write_text(json.dumps(found, indent=1) + "\n")
    codes = train(folder, found)
    cpu_train = spice.cpu_seconds() - start - cpu_parameters

    print(f"slave_buffered_code = {found['buffered_slave_code']}")
    print(f"slave_buffered_mhz = {found['buffered_slave_hz'] / 1e6:.4f}")
    print(f"slave_curve_mhz = {found['curve_slave_hz'] / 1e6:.4f}")
    print(f"master_buffered_code = {found['buffered_master_code']}")
    print(f"master_buffered_mhz = {found['buffered_master_hz'] / 1e6:.4f}")
    print(f"master_curve_mhz = {found['curve_master_hz'] / 1e6:.4f}")
    print("# offset deck trims " + " ".join(str(code) for code in found["offset_deck_trims"]))
    print(f"master_coarse = {codes['master_coarse']}")
    print(f"slave_coarse = {codes['slave_coarse']}")
    print(f"fine_preset = {codes['fine']}")
    for k, code in enumerate(codes["trims"]):
        print(f"trim_{k} = {code}")
    print(f"rail_flags = {codes['rails']}")
    print(f"master_model_mhz = {codes['master_hz'] / 1e6:.4f}")
    print(f"slave_model_mhz = {codes['slave_hz'] / 1e6:.4f}")
    print(f"slave_model_error_ppm = {(codes['slave_hz'] / SLAVE_TARGET_HZ - 1) * 1e6:.1f}")
    print(f"cpu_s_parameters = {cpu_parameters:.1f}")
    print(f"cpu_s_train = {cpu_train:.1f}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, plant.PlantError, TrainingError, OSError) as error:
        print(f"training failed: {error}", file=sys.stderr)
        sys.exit(1)
