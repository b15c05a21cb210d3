"""Run a plain ngspice deck at one corner of the specification, outside signoff.

    python3 -m clockgen.deck benches/cp.sp --corner ss [--set name=value ...]

The corner values come from the locked limits file. Output goes to
build/bench/DECK/CORNER/, and the deck's own output is printed.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "clockgen.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return pathlib.Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def header(corner, overrides=None):
    """Model include, temperature and corner parameters, as signoff writes them."""
    params = dict(corner["params"])
    params["vdd"] = corner["vdd"]
    params.update(overrides or {})
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODELS[corner["process"]]
    lines = [f"* {corner['name']}", f".include {model}", f".temp {corner['temp']}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    return f"set num_threads=1\nosdi {osdi}\n"


def expand(text):
    """Resolve $ROOT in include lines, as signoff does."""
    return text.replace("$ROOT", str(ROOT))


def override_deck(lines, overrides):
    """Set the deck's own .param values; return the overrides it does not define."""
    rest = dict(overrides)
    for index, line in enumerate(lines):
        if not line.lower().startswith(".param"):
            continue
        for name in list(rest):
            pattern = rf"(?<![\w.]){re.escape(name)}\s*=\s*[^\s]+"
            if re.search(pattern, line):
                line = re.sub(pattern, f"{name}={rest.pop(name)}", line)
        lines[index] = line
    return rest


def prepare(deck, corner_name, rundir, overrides=None):
    corner = corners()[corner_name]
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit())
    lines = expand(deck.read_text()).splitlines(keepends=True)
    if not lines:
        raise SystemExit(f"{deck} is empty")
    overrides = override_deck(lines, overrides or {})
    body = lines[0] + header(corner, overrides) + "".join(lines[1:])
    path = rundir / "run.sp"
    path.write_text(body)
    return path


def run(path, timeout=None):
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                            capture_output=True, text=True, timeout=timeout)
    (path.parent / "run.log").write_text(result.stdout + result.stderr)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[],
                        help="override a corner or deck parameter, name=value")
    parser.add_argument("--out", type=pathlib.Path)
    args = parser.parse_args(argv)
    overrides = dict(item.split("=", 1) for item in args.set)
    rundir = args.out or ROOT / "build" / "bench" / args.deck.stem / args.corner
    path = prepare(args.deck.resolve(), args.corner, rundir, overrides)
    result = run(path)
    figures = re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.M)
    for name, value in figures:
        print(f"{name} = {value}")
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        print(f"ngspice failed, see {path.parent / 'run.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
