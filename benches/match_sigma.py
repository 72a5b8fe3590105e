"""Share of each device group of the tuning path in the master-to-slave frequency error.

Every instance of one group is given a threshold shift of its own sigma from the kit's
mismatch model, through a source in series with its gate, and the ring with both DACs is run
at the slave's codes. Each instance draws its threshold independently in both rings, so a
group's share between two rings is the shift of the whole group times sqrt(2 / count).
"""

import math
import re
import sys
from pathlib import Path

from benches import match, rings, spice
from benches.measure import MeasureError

DECK = rings.BENCHES / "ring_freq.sp"
CIRCUITS = spice.ROOT / "circuits"

# threshold mismatch in V um, sw_mm_vth0 of the kit's models
PELGROM = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 1.089e-2,
}

# ring_stage sits four times in each ring. both halves of the ring pair take the shift, and the
# ring_freq deck runs the slave half alone.
STAGES = 4

# label, cell, instances
# the two halves of a stage are separate groups, because a shift of both in one direction cancels
# where their draws do not
GROUPS = [
    ("control diode", "ring", ["xdiode"]),
    ("PMOS tails", "ring_stage", ["xtail_p"]),
    ("NMOS tails", "ring_stage", ["xtail_n"]),
    ("bias copy", "ring_bias", ["xcopy"]),
    ("NMOS bias diode", "ring_bias", ["xdiode_n"]),
    ("inverter PMOS, out_n half", "ring_stage", ["xinv_pa"]),
    ("inverter PMOS, out_p half", "ring_stage", ["xinv_pb"]),
    ("inverter NMOS, out_n half", "ring_stage", ["xinv_na"]),
    ("inverter NMOS, out_p half", "ring_stage", ["xinv_nb"]),
    ("keeper PMOS, out_n half", "ring_stage", ["xkeep_pa"]),
    ("keeper PMOS, out_p half", "ring_stage", ["xkeep_pb"]),
    ("keeper NMOS, out_n half", "ring_stage", ["xkeep_na"]),
    ("keeper NMOS, out_p half", "ring_stage", ["xkeep_nb"]),
    ("fine reference unit", "fine_dac", ["xref_p"]),
    ("coarse reference", "coarse_dac", ["xref"]),
    ("lane bias output", "lane_bias", ["xmp2"]),
]

PARAMETER = re.compile(r"^([a-z_]+)=(\S+)$")


def device(line):
    """Model, gate node and sigma in V of one kit transistor line."""
    tokens = line.split()
    if len(tokens) < 6 or tokens[5] not in PELGROM:
        raise MeasureError(f"not a kit transistor: {line.strip()}")
    values = {}
    for token in tokens[6:]:
        if token.startswith("$"):
            break
        found = PARAMETER.match(token)
        if found:
            values[found.group(1)] = found.group(2)
    try:
        width, length = float(values["w"]), float(values["l"])
        mult = float(values.get("mult", 1))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"no usable w, l or mult in: {line.strip()}") from error
    if values.get("m", "1") != values.get("mult", "1"):
        raise MeasureError(f"m and mult differ, so the kit would misjudge its mismatch: {line.strip()}")
    return tokens[5], tokens[2], PELGROM[tokens[5]] / math.sqrt(width * length * mult)


def shift(text, cell, instances, scale=1.0):
    """Netlist with a gate source on each named instance of one subcircuit, and the sigmas applied.

    The shift raises the threshold's magnitude, so it lowers an NMOS gate and raises a PMOS gate.
    """
    lines = text.splitlines()
    inside = False
    found = {}
    result = []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        if inside and words and words[0] in instances:
            model, gate, sigma = device(line)
            name = words[0]
            shifted = f"{gate}_{name}_shift"
            words[2] = shifted
            sign = 1.0 if "pfet" in model else -1.0
            result.append(" ".join(words))
            result.append(f"v{name}_shift {shifted} {gate} {sign * scale * sigma:.6g}")
            found[name] = sigma
            continue
        result.append(line)
    missing = [name for name in instances if name not in found]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not found in subcircuit {cell}")
    return "\n".join(result) + "\n", found


def count(cell, instances):
    """Independent draws of a group in one ring."""
    return len(instances) * (STAGES if cell == "ring_stage" else 1)


def share(nominal_hz, shifted_hz, draws):
    """One-sigma master-to-slave share in percent, from a shift of every draw of a group by its sigma."""
    if not (nominal_hz > 0 and shifted_hz > 0) or draws < 1:
        raise MeasureError(f"cannot take a share from {nominal_hz}, {shifted_hz} and {draws} draws")
    return 100.0 * (shifted_hz / nominal_hz - 1.0) * math.sqrt(2.0 / draws)


def root_sum(shares):
    return math.sqrt(sum(value * value for value in shares))


def _sources():
    return "\n".join((CIRCUITS / f"{cell}.spice").read_text() for cell in spice.leaf_cells()
                     if (CIRCUITS / f"{cell}.spice").exists())


def _run(folder, name, cells, coarse, fine):
    (folder / f"{name}_cells.spice").write_text(cells)
    deck = DECK.read_text()
    if ".include cells.spice" not in deck:
        raise MeasureError(f"{DECK} does not include cells.spice")
    deck = deck.replace(".include cells.spice", f".include {name}_cells.spice")
    vdd = spice.corner()["vdd"]
    extra = {"CODES": rings._code_sources(coarse, fine, vdd), "LOAD": rings._load(), "WAVE": f"{name}.txt",
             "STOP": f"{rings._stop(500e6):.6g}", "LARGEST": f"{rings.LARGEST_STEP:g}",
             "ENABLE": "pwl(0 0 0.5n 0 0.55n {vdd})"}
    spice.run(deck, folder, name, extra=extra)
    return rings._figures(folder / f"{name}.txt")["frequency"]


def table(folder, coarse, fine=rings.FINE_MID):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.prepare(folder)
    base = _sources()
    nominal = _run(folder, "nominal", base, coarse, fine)
    rows = []
    for label, cell, instances in GROUPS:
        text, sigmas = shift(base, cell, instances)
        name = "shift_" + re.sub(r"\W+", "_", label).strip("_").lower()
        frequency = _run(folder, name, text, coarse, fine)
        draws = count(cell, instances)
        sigma_mv = 1e3 * max(sigmas.values())
        rows.append((label, sigma_mv, draws, share(nominal, frequency, draws)))
    return nominal, rows


def main():
    if spice.seed() is not None:
        raise MeasureError("the sigma table runs without mismatch, so SIGNOFF_SEED must be unset")
    corner = spice.corner_name()
    coarse = int(sys.argv[1]) if len(sys.argv) > 1 else match.SLAVE_COARSE[corner]
    folder = spice.run_dir()
    nominal, rows = table(folder, coarse)
    print(f"sigma_coarse = {coarse}")
    print(f"sigma_nominal_mhz = {nominal / 1e6:.4f}")
    print("| group | sigma, mV | draws | share, % |")
    print("|---|---|---|---|")
    for label, sigma_mv, draws, value in sorted(rows, key=lambda row: -abs(row[3])):
        print(f"| {label} | {sigma_mv:.2f} | {draws} | {value:+.3f} |")
    total = root_sum(row[3] for row in rows)
    stage = root_sum(row[3] for row, group in zip(rows, GROUPS) if group[1] == "ring_stage" and "tail" not in row[0])
    print(f"sigma_stage_pct = {stage:.3f}")
    print(f"sigma_total_pct = {total:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, KeyError) as error:
        print(f"sigma table failed: {error}", file=sys.stderr)
        sys.exit(1)
