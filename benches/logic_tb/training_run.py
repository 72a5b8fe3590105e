"""One training of the lane logic on a plant read from TRAINING_PARAMETERS, for benches.training."""

import json
import os
from pathlib import Path

import cocotb

from logic_cases import ACQUIRE, RAIL, TIMEOUTS, TRACK, Lane
from model import plant

PARAMETERS = Path(os.environ.get("TRAINING_PARAMETERS", "training_parameters.json"))
RESULTS = Path(os.environ.get("TRAINING_RESULTS", "training_results.json"))


@cocotb.test()
async def training(dut):
    parameters = plant.check(json.loads(PARAMETERS.read_text()), str(PARAMETERS))
    lane = Lane(dut, parameters["corner"], seed=3, parameters=parameters)
    await lane.start()

    # the data never starts: the codes are read as acquisition begins
    trained = await lane.train(0.0)
    lane.set_mode("quiet", (0, 0))
    master = int(dut.master_coarse.value)
    slave = int(dut.slave_coarse.value)
    fine = int(dut.dut.preset_code.value)
    trims = int(dut.trim.value)
    state = int(dut.dut.state.value)
    rails = await lane.read(RAIL)
    timeouts = await lane.read(TIMEOUTS)

    results = {
        "trained": bool(trained) and state in (ACQUIRE, TRACK),
        "state": state,
        "master_coarse": master,
        "slave_coarse": slave,
        "fine": fine,
        "trims": [(trims >> (6 * k)) & 63 for k in range(8)],
        "rails": rails,
        "timeouts": timeouts,
        "master_hz": lane.rings.master_hz(master),
        "slave_hz": lane.rings.slave_hz(slave, fine),
        "fine_gain": int(dut.dut.fine_gain.value),
    }
    RESULTS.write_text(json.dumps(results, indent=1) + "\n")
    await lane.stop()
