"""One training of the lane logic on a plant read from TRAINING_PARAMETERS, for benches.training."""

import json
import os
from pathlib import Path

import cocotb

from logic_cases import (ACQUIRE, CONTROL, IDLE_LINE, PRESET, RAIL, RELOCK, RELOCK_REQUEST, TIMEOUTS, TRACK,
                         Lane)
from model import plant

PARAMETERS = Path(os.environ.get("TRAINING_PARAMETERS", "training_parameters.json"))
RESULTS = Path(os.environ.get("TRAINING_RESULTS", "training_results.json"))
SCALE = float(os.environ.get("TRAINING_SLAVE_SCALE", "1"))


async def codes(lane, trained):
    dut = lane.dut
    master = int(dut.master_coarse.value)
    slave = int(dut.slave_coarse.value)
    fine = int(dut.dut.preset_code.value)
    trims = int(dut.trim.value)
    state = int(dut.dut.state.value)
    return {
        "trained": bool(trained) and state in (ACQUIRE, TRACK),
        "state": state,
        "master_coarse": master,
        "slave_coarse": slave,
        "fine": fine,
        "trims": [(trims >> (6 * k)) & 63 for k in range(8)],
        "rails": await lane.read(RAIL),
        "timeouts": await lane.read(TIMEOUTS),
        "master_hz": lane.rings.master_hz(master),
        "slave_hz": lane.rings.slave_hz(slave, fine),
        "fine_gain": int(dut.dut.fine_gain.value),
    }


@cocotb.test()
async def training(dut):
    parameters = plant.check(json.loads(PARAMETERS.read_text()), str(PARAMETERS))
    lane = Lane(dut, parameters["corner"], seed=3, parameters=parameters)
    await lane.start()

    # the data never starts: the codes are read as acquisition begins
    trained = await lane.train(0.0)
    lane.set_mode("quiet", (0, 0))
    results = await codes(lane, trained)

    # the preset alone reruns on the scaled slave, through a relock from acquisition that times
    # out. a second training from reset would rerun the FLL, whose counts move by one with the
    # word clock's phase and can end a code away.
    if SCALE != 1.0:
        first = results
        lane.set_mode("quiet", IDLE_LINE)
        rerun = await lane.wait_state((ACQUIRE, TRACK), 2000)
        lane.rings.slave *= SCALE
        lane.retime.set()
        await lane.write(CONTROL, RELOCK_REQUEST)
        rerun = rerun and await lane.wait_state((RELOCK,), 16) and await lane.wait_state((PRESET,), 2000)
        rerun = rerun and await lane.preset_quietly()
        lane.set_mode("quiet", (0, 0))
        results = await codes(lane, first["trained"] and rerun)
        # a relock that times out is how the preset reruns, so its flag is expected
        results["timeouts"] &= ~(1 << 5)
        results["first"] = first

    RESULTS.write_text(json.dumps(results, indent=1) + "\n")
    await lane.stop()
