"""Every block of the lane at the present corner, one figure a line."""

import sys

from benches import aperture, clockpath, frontend, lane_model, measure, ring_noise, rings, spice, wake
from model.cdr import ModelError
from model.pulse import PulseError

SAMPLER_FIGURES = ("sampler_cin_ff", "sampler_clk_to_q_ps", "sampler_ua", "sampler_trim_step_mv",
                   "sampler_trim_step_least_mv", "sampler_trim_range_low_mv", "sampler_trim_range_high_mv")

def main():
    folder = spice.run_dir()
    spice.prepare(folder)
    figures = {}

    figures.update(frontend.measure(folder / "frontend"))

    sampler = folder / "sampler"
    sampler.mkdir(exist_ok=True)
    figures.update(clockpath.check(spice.run(spice.ROOT / "benches/sampler.sp", sampler, "sampler",
                                             extra={"FULL": "1"}, expect=SAMPLER_FIGURES), SAMPLER_FIGURES))
    window = aperture.measure(folder / "aperture", figures["ctle_vcm_out"])
    figures["sampler_aperture_delay_ps"] = window["sampler_aperture_delay_ps"]
    figures["sampler_aperture_width_ps"] = window["sampler_aperture_width_ps"]

    figures.update(rings.measure(folder / "rings"))
    kick, step_curves = rings.coarse_kick(folder / "coarse_step", int(figures["slave_coarse"]))
    figures.update(kick)
    figures.update(ring_noise.measure(folder / "ring_noise", int(figures["slave_coarse"])))
    figures.update(wake.measure(folder / "wake", int(figures["slave_coarse"])))
    figures.update(clockpath.measure(folder / "clockpath"))

    # fine range with the coarse code at its top, where the fine share of the current is smallest
    top = folder / "rings_top"
    top.mkdir(exist_ok=True)
    spice.prepare(top)
    # sized from the top code's run with the master's fine code, which lies below mid code
    top_hz = figures["coarse_max_mhz"] * 1e6
    centre, up, down = (rings.ring_run(top, rings.COARSE_CODES - 1, fine, f"top_fine{fine}", guess_hz=top_hz, low=low)
                        for fine, low in ((rings.FINE_MID, rings.MODEL_LOW), (rings.FINE_CODES - 1, rings.MODEL_LOW),
                                          (0, rings.FINE_BOTTOM_LOW * rings.MODEL_LOW)))
    figures["fine_up_top_pct"] = 100.0 * (up["frequency"] / centre["frequency"] - 1.0)
    figures["fine_down_top_pct"] = 100.0 * (1.0 - down["frequency"] / centre["frequency"])

    figures.update(lane_model.measure(folder / "model", figures, step_curves))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, PulseError, ModelError, OSError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
