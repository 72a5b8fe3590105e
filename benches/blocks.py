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

    def front_end():
        found = frontend.measure(folder / "frontend")
        return found, aperture.measure(folder / "aperture", found["ctle_vcm_out"])

    def sampler():
        path = folder / "sampler"
        path.mkdir(exist_ok=True)
        return clockpath.check(spice.run(spice.ROOT / "benches/sampler.sp", path, "sampler",
                                         extra={"FULL": "1"}, expect=SAMPLER_FIGURES), SAMPLER_FIGURES)

    # the front end, the sampler, the rings and the clock path share no figure, so they run side by side
    (front, window), sampled, ring, clocks = spice.parallel(front_end, sampler,
                                                            lambda: rings.measure(folder / "rings"),
                                                            lambda: clockpath.measure(folder / "clockpath"))
    figures = dict(front)
    figures.update(sampled)
    figures["sampler_aperture_delay_ps"] = window["sampler_aperture_delay_ps"]
    figures["sampler_aperture_width_ps"] = window["sampler_aperture_width_ps"]
    figures.update(ring)
    slave = int(figures["slave_coarse"])

    # fine range with the coarse code at its top, where the fine share of the current is smallest
    top = folder / "rings_top"
    top.mkdir(exist_ok=True)
    spice.prepare(top)
    # sized from the top code's run with the master's fine code, which lies below mid code
    top_hz = figures["coarse_max_mhz"] * 1e6

    def top_run(fine, low):
        return rings.ring_run(top, rings.COARSE_CODES - 1, fine, f"top_fine{fine}", guess_hz=top_hz, low=low)

    # every run at the slave's code, and the top code's runs, side by side
    (kick, step_curves), noise, woken, centre, up, down = spice.parallel(
        lambda: rings.coarse_kick(folder / "coarse_step", slave),
        lambda: ring_noise.measure(folder / "ring_noise", slave),
        lambda: wake.measure(folder / "wake", slave),
        lambda: top_run(rings.FINE_MID, rings.MODEL_LOW),
        lambda: top_run(rings.FINE_CODES - 1, rings.MODEL_LOW),
        lambda: top_run(0, rings.FINE_BOTTOM_LOW * rings.MODEL_LOW))
    figures.update(kick)
    figures.update(noise)
    figures.update(woken)
    figures.update(clocks)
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
