"""The model's spread update by update beside the spread bench's, at one corner.

    python3 -m clockgen.eqpredict --spread build/diag/spread_tt.log \
        --dvvc build/diag/dvvc_tt.log --matrix tests/cases/eq_sensitivity_tt.txt \
        --alpha-beta 0.838 --lag-ns 0.81

The model is the equalizer's sampled update in clockgen/model.py, with the
wiring read from the netlists, the measured sensitivity of the output
periods to veq (python3 -m clockgen.eqbench), the update's alpha x beta and
lag (benches/avg.sp), and the gain and offsets of the five DVVCs from make
spread-dvvc. The base periods are the spread bench's periods with the
equalizer held in reset (run off). The spread bench prints the spread over
the ring cycles of each update at its settling step; the model's spread
after u updates stands beside the bench's update u.
"""
import argparse
import pathlib
import re
import sys

import numpy as np

from clockgen import model


def read_matrix(path):
    rows = [line.split() for line in pathlib.Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    matrix = np.array(rows, dtype=float)
    if matrix.shape != (5, 5):
        raise ValueError(f"{path}: a 5 x 5 sensitivity matrix is needed, found {matrix.shape}")
    return matrix


def read_spread(path):
    """Base periods (ps) of run off and the bench's spread of every update (ps) of run on."""
    text = pathlib.Path(path).read_text()
    base = re.search(r"^# run off: periods ((?:\S+ ){5})ps$", text, re.M)
    updates = re.search(r"^# run on: coarse spread by update ((?:\S+ )+)ps$", text, re.M)
    fine = re.search(r"^spread_ps = (\S+)$", text, re.M)
    if base is None or updates is None or fine is None:
        raise ValueError(f"{path}: the spread bench's run off periods, run on spread by update or spread_ps "
                         "is missing")
    return ([float(v) for v in base.group(1).split()], [float(v) for v in updates.group(1).split()],
            float(fine.group(1)))


def read_dvvc(path):
    text = pathlib.Path(path).read_text()
    figures = dict(re.findall(r"^(dvvc\w+) = (\S+)$", text, re.M))
    names = ["dvvc_gain_mv_per_ps"] + [f"dvvc{j}_offset_ps" for j in range(5)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return float(figures[names[0]]), [float(figures[name]) for name in names[1:]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spread", required=True, type=pathlib.Path, help="output of the spread bench")
    parser.add_argument("--dvvc", required=True, type=pathlib.Path, help="output of make spread-dvvc")
    parser.add_argument("--matrix", required=True, type=pathlib.Path, help="sensitivity of the periods to veq")
    parser.add_argument("--alpha-beta", required=True, type=float)
    parser.add_argument("--lag-ns", required=True, type=float)
    args = parser.parse_args(argv)
    try:
        base, bench, fine = read_spread(args.spread)
        gain, offsets = read_dvvc(args.dvvc)
        compare, mixing = model.equalizer_wiring()
        eq = {"alpha": args.alpha_beta, "beta": 1.0, "lag": args.lag_ns * 1e-9 * model.FREF,
              "gain_mv_per_ps": gain, "sensitivity_ps_per_mv": read_matrix(args.matrix),
              "compare": compare, "mixing": mixing}
        predicted = model.spread_updates(eq, base, offsets, len(bench))
    except (OSError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    print(f"# K {gain:.3f} mV/ps/update, alpha x beta {args.alpha_beta:.3f}, lag {args.lag_ns:.2f} ns, "
          f"radius {model.equalizer_radius(eq):.3f}")
    print("update  bench_ps  model_ps")
    for u, value in enumerate(bench):
        print(f"{u:6d}  {value:8.2f}  {predicted[u]:8.2f}")
    print(f"# judged window after {len(bench)} updates: bench {fine:.2f} ps, model {predicted[len(bench)]:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
