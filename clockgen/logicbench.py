"""Control-logic bench: the Icarus reset test and the cocotb bench around the loop plant.

    python3 -m clockgen.logicbench            under signoff, or from the project's root
    python3 -m clockgen.logicbench --out DIR  with its own build folder
"""
import argparse
import importlib
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
TOP = "clockgen_ctrl"
COCOTB_MODULE = "ctrl_bench"
RESET_FIGURE = re.compile(r"^reset_unknown_bits = (\d+)$", re.MULTILINE)
SEED = 1


class BenchError(RuntimeError):
    pass


def note(text):
    print(f"# {text}".replace("=", ":"), flush=True)


def require(tool):
    path = shutil.which(tool)
    if path is None:
        raise BenchError(f"{tool} is not installed on this machine")
    return path


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog sources in {RTL}")
    return [str(f) for f in files]


def run(command, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    text = pathlib.Path(log).read_text()
    if result.returncode != 0:
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}, see {log}")
    return text


# reset test
def reset_test(build):
    image = build / "reset.vvp"
    run([require("iverilog"), "-g2012", "-o", str(image), "-s", "reset_tb",
         *sources(), str(BENCH / "reset_tb.sv")], build / "reset_compile.log")
    text = run([require("vvp"), "-n", str(image)], build / "reset.log")
    figures = RESET_FIGURE.findall(text)
    if len(figures) != 1:
        raise BenchError(f"the reset test printed {len(figures)} reset_unknown_bits lines, see {build / 'reset.log'}")
    return int(figures[0])


# cocotb bench
def cocotb_config(*arguments):
    result = subprocess.run([require("cocotb-config"), *arguments], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise BenchError(f"cocotb-config {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def expected_checks():
    sys.path.insert(0, str(BENCH))
    try:
        return list(importlib.import_module(COCOTB_MODULE).EXPECTED_CHECKS)
    finally:
        sys.path.remove(str(BENCH))


def cocotb_bench(build):
    image = build / "ctrl.vvp"
    commands = build / "ctrl.cmd"
    commands.write_text("+timescale+1ns/1ps\n")
    run([require("iverilog"), "-g2012", "-o", str(image), "-s", TOP, "-c", str(commands), *sources()],
        build / "ctrl_compile.log")

    checks_file = build / "checks.jsonl"
    results_file = build / "results.xml"
    for stale in (checks_file, results_file):
        stale.unlink(missing_ok=True)
    # The simulator embeds the Python that cocotb was installed for, not
    # whichever libpython the loader finds first.
    env = dict(os.environ,
               LIBPYTHON_LOC=cocotb_config("--libpython"), PYGPI_PYTHON_BIN=cocotb_config("--python-bin"),
               MODULE=COCOTB_MODULE, TOPLEVEL=TOP, TOPLEVEL_LANG="verilog", RANDOM_SEED=str(SEED),
               LOGIC_RESULTS=str(checks_file), COCOTB_RESULTS_FILE=str(results_file),
               PYTHONPATH=os.pathsep.join(filter(None, [str(BENCH), str(ROOT), os.environ.get("PYTHONPATH")])))
    run([require("vvp"), "-M", cocotb_config("--lib-dir"), "-m", cocotb_config("--lib-name", "vpi", "icarus"),
         str(image)], build / "ctrl.log", env)

    # every cocotb test must have run to its end
    if not results_file.exists():
        raise BenchError(f"cocotb wrote no results, see {build / 'ctrl.log'}")
    cases = ElementTree.parse(results_file).getroot().iter("testcase")
    broken = [case.get("name") for case in cases
              if case.find("failure") is not None or case.find("error") is not None]
    if broken:
        raise BenchError(f"cocotb tests stopped on an error: {', '.join(broken)}, see {build / 'ctrl.log'}")

    checks = [json.loads(line) for line in checks_file.read_text().splitlines()] if checks_file.exists() else []
    names = [check["name"] for check in checks]
    expected = expected_checks()
    missing = [name for name in expected if name not in names]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if missing or repeated:
        raise BenchError(f"checks missing: {missing}, checks reported twice: {repeated}")
    return checks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="build folder (default: $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)
    build = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    build.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        unknown = reset_test(build)
        note(f"reset test: {unknown} output bits unknown after reset (Icarus)")
        checks = cocotb_bench(build)
    except (BenchError, OSError, subprocess.CalledProcessError, ElementTree.ParseError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    for check in checks:
        note(f"{'pass' if check['passed'] else 'miss'} {check['name']}: {check['detail']}")
    failures = sum(not check["passed"] for check in checks)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"{len(checks)} checks, {failures} missed; {time.monotonic() - start:.1f} s wall, "
         f"{usage.ru_utime + usage.ru_stime:.1f} s CPU in the simulators")
    print(f"failures = {failures}")
    print(f"reset_unknown_bits = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
