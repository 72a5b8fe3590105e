"""Write the logic bench's plant parameters for one corner from ring and sampler block runs."""

import json
import sys
from pathlib import Path

import numpy as np

from benches import clockpath, measure, rings, spice

FINE_POINTS = (0, 128, 256, 384, 511)
SAMPLER_FIGURES = ("sampler_trim_step_mv", "sampler_trim_range_low_mv", "sampler_trim_range_high_mv")

# Case values that no block run gives yet: a master-to-slave mismatch of 1 to 1.5 % (the
# specification's limit) with a sign per corner, the fine DAC budget's worst DNL at the middle
# carry, sampler offsets within the raw range seen by the offset bench, and the data offset and
# start phase of the cases.
ASSUMED = {
    "typical": dict(mismatch_pct=1.0, offsets_mv=[12.0, -20.5, 4.0, 33.0, -8.0, 0.5, -41.0, 22.0]),
    "slow": dict(mismatch_pct=-1.5, offsets_mv=[-15.0, 9.0, 38.0, -3.5, 27.0, -30.0, 1.0, -12.0]),
    "fast": dict(mismatch_pct=1.5, offsets_mv=[5.0, 44.0, -26.0, 15.5, -9.0, -37.0, 18.0, 2.0]),
}
DNL_CODE = 256
DNL_LSB = -0.5
DATA_PPM = 300.0
START_UI = 0.15


def measure_corner(folder):
    folder = Path(folder)
    ring_folder = folder / "rings"
    ring_folder.mkdir(parents=True, exist_ok=True)
    spice.prepare(ring_folder)

    # coarse curves of the master (fine parked) and the slave (fine at mid code)
    models = rings.code_frequencies(ring_folder, (rings.MASTER_FINE, rings.FINE_MID))
    master, _ = models[rings.MASTER_FINE]
    slave, _ = models[rings.FINE_MID]
    coarse = int(np.argmin(np.abs(slave - 500e6)))

    # fine curve at the slave's coarse code
    runs = {fine: rings.ring_run(ring_folder, coarse, fine, f"fine{fine}", guess_hz=450e6)["frequency"]
            for fine in FINE_POINTS}
    ratio = [runs[fine] / runs[rings.FINE_MID] for fine in FINE_POINTS]
    if np.any(np.diff(ratio) <= 0):
        raise measure.MeasureError("slave frequency does not rise with the fine code")

    sampler = folder / "sampler"
    sampler.mkdir(exist_ok=True)
    spice.prepare(sampler)
    printed = spice.run(spice.ROOT / "benches/sampler.sp", sampler, "sampler", extra={"FULL": "1"},
                        expect=SAMPLER_FIGURES)
    trim = clockpath.check(printed, SAMPLER_FIGURES)

    return {
        "master_hz": [float(f) for f in master],
        "slave_hz": [float(f) for f in slave],
        "slave_coarse": coarse,
        "fine_codes": list(FINE_POINTS),
        "fine_ratio": [float(r) for r in ratio],
        "trim_low_mv": trim["sampler_trim_range_low_mv"],
        "trim_high_mv": trim["sampler_trim_range_high_mv"],
        "trim_step_mv": trim["sampler_trim_step_mv"],
    }


def main(corner, target):
    parameters = {"generated": f"by make plant-cases (benches.plant_cases {corner}) from ring and "
                               f"sampler block runs at the {corner} corner; do not edit",
                  "corner": corner}
    parameters.update(measure_corner(spice.ROOT / "build/plant" / corner))
    parameters["assumed"] = "mismatch_pct, dnl_code, dnl_lsb, offsets_mv, data_ppm and start_ui are case values"
    parameters.update(ASSUMED[corner])
    parameters.update(dnl_code=DNL_CODE, dnl_lsb=DNL_LSB, data_ppm=DATA_PPM, start_ui=START_UI)
    Path(target).write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 3 or spice.corner_name() != sys.argv[1]:
        sys.exit("usage: SIGNOFF_CORNER=CORNER python -m benches.plant_cases CORNER TARGET.json")
    try:
        main(sys.argv[1], sys.argv[2])
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        sys.exit(f"plant cases failed: {error}")
