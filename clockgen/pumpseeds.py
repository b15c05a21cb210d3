"""Pump current under threshold mismatch, over ten fixed seeds at one corner.

    python3 -m clockgen.pumpseeds --corner tt [--code 7] [--jobs 2]

Every device of cp, cp_amp and bias gets its own delvtrand, drawn with a
sigma of 10 mV from a named fixed seed. The kit has no mismatch models, so
this is the project's own mismatch model, not the kit's.
"""
import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy

from clockgen import deck

SIGMA_V = 0.010
CELLS = ["bias", "cp", "cp_amp"]
SEEDS = {
    "alder": 1101, "birch": 2202, "cedar": 3303, "elm": 4404, "hazel": 5505,
    "larch": 6606, "maple": 7707, "oak": 8808, "rowan": 9909, "willow": 1010,
}

CONTROL = """\
.control
option itl1=3000 rshunt=1e9
let step = (supply - 0.4)/10
let vlo = 0.2
let vhi = supply - 0.2 + step/2
let up = vector(3)
let down = vector(3)
let offset = vector(3)
let iup_ua = 0
let idn_ua = 0
let mismatch_pct = 0
let offset_mv = 0

dc vforce $&vlo $&vhi $&step
if length(v(vctrl)) < 11
  echo "Error: sweep of up stopped early"
end
let up[0] = i(eforce_measure)[0]*1e6
let up[1] = i(eforce_measure)[5]*1e6
let up[2] = i(eforce_measure)[10]*1e6
let offset_mv = vecmax(abs(v(vbuf) - v(vctrl)))*1e3
destroy all
alter vmeasure_up dc = 0
alter vmeasure_upb dc = $&supply
alter vmeasure_dn dc = $&supply
alter vmeasure_dnb dc = 0
dc vforce $&vlo $&vhi $&step
if length(v(vctrl)) < 11
  echo "Error: sweep of down stopped early"
end
let down[0] = -i(eforce_measure)[0]*1e6
let down[1] = -i(eforce_measure)[5]*1e6
let down[2] = -i(eforce_measure)[10]*1e6

let iup_ua = up[1]
let idn_ua = down[1]
let mismatch_pct = vecmax(200*abs(up - down)/(up + down))
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "offset_mv = $&offset_mv"
.endc
.end
"""


def device_lines(text):
    """Indices of the device lines in a subcircuit file."""
    return [i for i, line in enumerate(text.splitlines()) if line[:1] in ("N", "n")]


def with_offsets(text, offsets):
    lines = text.splitlines()
    for index, offset in zip(device_lines(text), offsets):
        device = lines[index].split("$", 1)[0].rstrip()
        if "delvtrand" in device.lower():
            raise ValueError(f"{device.split()[0]} already carries a delvtrand")
        lines[index] = f"{device} delvtrand={offset:.6e}"
    return "\n".join(lines) + "\n"


def cells(seed):
    """The three cells, each device with its own offset (none for seed None)."""
    parts = []
    for index, cell in enumerate(CELLS):
        text = (deck.ROOT / "spice" / f"{cell}.sp").read_text()
        if seed is not None:
            generator = numpy.random.default_rng([seed, index])
            text = with_offsets(text, generator.normal(0.0, SIGMA_V, len(device_lines(text))))
        parts.append(text)
    return "".join(parts)


def seed_deck(seed, code):
    """The pump bench's circuit with the seeded cells and a short sweep.

    Every copy of the front end in the bench instantiates the same
    subcircuits, so every copy carries the same offsets, as the bench's
    method needs.
    """
    bench = (deck.ROOT / "benches" / "cp.sp").read_text()
    circuit = bench[:bench.index(".control")]
    for cell in CELLS:
        circuit = circuit.replace(f".include $ROOT/spice/{cell}.sp\n", "")
    circuit = re.sub(r"^\.param code=\d+", f".param code={code}", circuit, flags=re.M)
    title, body = circuit.split("\n", 1)
    return f"{title}\n{cells(seed)}{body}{CONTROL}"


def run_seed(name, seed, corner, code, outdir):
    rundir = outdir / name
    rundir.mkdir(parents=True, exist_ok=True)
    source = rundir / "seed.sp"
    source.write_text(seed_deck(seed, code))
    path = deck.prepare(source, corner, rundir)
    result = deck.run(path, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    wanted = ["iup_ua", "idn_ua", "mismatch_pct", "offset_mv"]
    failed = result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M)
    if failed or any(key not in figures for key in wanted):
        raise RuntimeError(f"seed {name} failed, see {rundir / 'run.log'}")
    return {key: float(figures[key]) for key in wanted}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=7)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=pathlib.Path)
    args = parser.parse_args(argv)
    outdir = args.out or deck.ROOT / "build" / "pumpseeds" / args.corner

    runs = {"nominal": None, **SEEDS}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {name: pool.submit(run_seed, name, seed, args.corner, args.code, outdir)
                   for name, seed in runs.items()}
        try:
            results = {name: future.result() for name, future in futures.items()}
        except RuntimeError as error:
            print(error, file=sys.stderr)
            return 1

    nominal = results.pop("nominal")
    icp_nominal = (nominal["iup_ua"] + nominal["idn_ua"]) / 2
    print(f"{'seed':8} {'iup_ua':>8} {'idn_ua':>8} {'ratio':>6} {'match_pct':>9} {'offset_mv':>9}")
    print(f"{'nominal':8} {nominal['iup_ua']:8.3f} {nominal['idn_ua']:8.3f} {1:6.3f} "
          f"{nominal['mismatch_pct']:9.2f} {nominal['offset_mv']:9.1f}")
    for name, figures in results.items():
        ratio = figures["iup_ua"] / icp_nominal
        print(f"{name:8} {figures['iup_ua']:8.3f} {figures['idn_ua']:8.3f} {ratio:6.3f} "
              f"{figures['mismatch_pct']:9.2f} {figures['offset_mv']:9.1f}")

    up = numpy.array([figures["iup_ua"] for figures in results.values()])
    low = min(results, key=lambda name: results[name]["iup_ua"])
    high = max(results, key=lambda name: results[name]["iup_ua"])
    print(f"lowest {low}, highest {high}")
    print(f"icp_nominal_ua = {icp_nominal:.4f}")
    print(f"icp_mean_ua = {up.mean():.4f}")
    print(f"icp_min_ua = {up.min():.4f}")
    print(f"icp_max_ua = {up.max():.4f}")
    print(f"icp_min_ratio = {up.min() / icp_nominal:.4f}")
    print(f"icp_max_ratio = {up.max() / icp_nominal:.4f}")
    print(f"icp_sigma_pct = {100 * up.std(ddof=1) / up.mean():.2f}")
    print(f"mismatch_max_pct = {max(f['mismatch_pct'] for f in results.values()):.3f}")
    print(f"offset_max_mv = {max(f['offset_mv'] for f in results.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
