"""Residual sampler offset after trim, eight samplers behind the CTLE, one mismatch sample a run."""

import sys

from benches import spice
from benches.measure import MeasureError, read_wrdata
from benches.measure_offset import ramp_samples, threshold_or_bound, worst_absolute

DECK = spice.ROOT / "benches/offset.sp"
SAMPLERS = 8
CODE_TOP = 63

# decisions are read 0.9 ns after each rising clk, before it falls
HOLD = 0.9e-9


def thresholds(path, vdd):
    names = ["ctle_diff"] + [f"v(out{k})" for k in range(SAMPLERS)] + [f"v(clk{k})" for k in range(SAMPLERS)]
    waves = read_wrdata(path, names)
    result = []
    for k in range(SAMPLERS):
        levels, decisions = ramp_samples(waves["time"], waves[f"v(clk{k})"], waves[f"v(out{k})"],
                                         waves["ctle_diff"] * 1000, vdd, HOLD)
        try:
            value, inside = threshold_or_bound(levels, decisions)
        except MeasureError as error:
            raise MeasureError(f"{path.name}, sampler {k}: {error}") from None
        if not inside:
            print(f"# sampler {k} does not flip in {path.name}, its ramp end {value:.2f} mV is used")
        result.append(value)
    return result


def main():
    folder = spice.run_dir()
    spice.prepare(folder)
    expect = ["ctle_zero_mv", "ctle_gain"] + [f"trim_code_{k}" for k in range(SAMPLERS)]
    figures = spice.run(DECK, folder, "offset", expect=expect)
    vdd = spice.corner()["vdd"]
    zero = figures["ctle_zero_mv"]
    codes = [int(round(figures[f"trim_code_{k}"])) for k in range(SAMPLERS)]

    residual = [level - zero for level in thresholds(folder / "ramp_trimmed.txt", vdd)]

    print("# trim codes " + " ".join(str(code) for code in codes))
    print("# residual offsets mV " + " ".join(f"{value:.2f}" for value in residual))
    railed = [k for k, code in enumerate(codes) if code in (0, CODE_TOP)]
    for k in railed:
        print(f"# sampler {k} ended at code {codes[k]}, a rail of the trim range")
    print(f"residual_mv = {worst_absolute(residual):.3f}")
    print(f"rail_count = {len(railed)}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
