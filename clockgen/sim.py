"""Running ngspice decks, each in its own folder, within a machine-wide pool of slots."""
import contextlib
import fcntl
import os
import pathlib
import random
import re
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from clockgen import deck as corner_deck
from clockgen import waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
WAVE = "wave.txt"
POLL = 0.25


class SimulationError(RuntimeError):
    pass


class Corner:
    """Where the models, cells and corner values of a bench come from."""

    def __init__(self, name, vdd, cscale, workdir, header, netlist, levels):
        self.name = name
        self.vdd = float(vdd)
        self.cscale = float(cscale)
        self.workdir = pathlib.Path(workdir)
        self.header = header
        self.netlist = netlist
        self.levels = levels

    @classmethod
    def from_signoff(cls, levels):
        env = os.environ
        return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_VDD"], env["SIGNOFF_CSCALE"], env["SIGNOFF_DIR"],
                   f".include {env['SIGNOFF_HEADER']}\n", f".include {env['SIGNOFF_NETLIST']}\n", levels)

    @classmethod
    def standalone(cls, name, workdir, cells, levels):
        corner = corner_deck.corners()[name]
        netlist = "".join(f".include {ROOT / 'spice' / cell}.sp\n" for cell in cells)
        return cls(name, corner["vdd"], corner["params"]["cscale"], workdir,
                   corner_deck.header(corner), netlist, levels)

    def deck(self, title, body):
        levels = "".join(f".include {ROOT / 'spice' / level}.sp\n" for level in self.levels)
        return f"* {title}\n{self.header}{self.netlist}{levels}{body}.end\n"


# set by the loop bench, whose runs may take the kept slots
PRIORITY = False
# set by the spread bench, whose long runs also leave one more slot to the
# short runs of the other benches
BULK = False
# set by the model bench, whose short chain of runs has the most time to spare
LATE = False

# Classes of runs, served in this order (see slot())
CRITICAL, FEEDING, LONG, SPARE = range(4)
_thread = threading.local()


def slot_count():
    text = os.environ.get("CLOCKGEN_SLOTS")
    if text is None:
        return os.cpu_count() or 1
    count = int(text)
    if count < 1:
        raise ValueError(f"CLOCKGEN_SLOTS must be at least 1, not {text}")
    return count


def slot_folder():
    if "CLOCKGEN_SLOT_DIR" in os.environ:
        folder = pathlib.Path(os.environ["CLOCKGEN_SLOT_DIR"])
    elif os.environ.get("XDG_RUNTIME_DIR"):
        folder = pathlib.Path(os.environ["XDG_RUNTIME_DIR"]) / "clockgen-slots"
    else:
        folder = pathlib.Path(tempfile.gettempdir()) / f"clockgen-slots-{os.getuid()}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@contextlib.contextmanager
def yielding(order=None):
    """Runs started in this thread leave the kept slots to the bench's critical runs.

    By default they go in the class of the runs that the critical ones wait
    for; with order=SPARE, in the last class.
    """
    before = getattr(_thread, "rank", None)
    _thread.rank = FEEDING if order is None else order
    try:
        yield
    finally:
        if before is None:
            del _thread.rank
        else:
            _thread.rank = before


def kept_slots(count):
    """Slots that only the loop bench may take: three of eight."""
    return 3 * count // 8


def first_slot(count):
    """The lowest slot that a run of this process and thread may take."""
    if rank() == CRITICAL:
        return 0
    kept = kept_slots(count)
    return kept + 1 if BULK and count - kept > 1 else kept


def rank():
    """The class of this thread's runs in the queue.

    CRITICAL: the loop bench's band counts, pre-run and short run, the
    longest chain of CI. FEEDING: the runs that those wait for (the loop's
    curve points and run to the step), and the ring and band-hold benches,
    whose jobs hold signoff's places until they end. LONG: the spread
    bench, the longest chain after the loop's. SPARE: the model bench, a
    short chain with time to spare. The loop's whole settling run and pump
    run go with the feeding runs, since the loop bench ends only after
    them.
    """
    local = getattr(_thread, "rank", None)
    if local is not None:
        return local
    if PRIORITY:
        return CRITICAL
    if BULK:
        return LONG
    return SPARE if LATE else FEEDING


def live(path):
    """Whether the waiter of a ticket still waits; a ticket left by a process that ended is removed."""
    try:
        handle = open(path, "a")
    except FileNotFoundError:
        return False
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return True
    try:
        path.unlink(missing_ok=True)
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
    return False


@contextlib.contextmanager
def ticket(folder, order):
    """A ticket in the pool's folder, locked for as long as this run waits for a slot.

    The name carries the class and the time, so tickets sort in the order
    they are served. The ticket is locked under a private name first and
    then renamed, so no other waiter can take it for a stale one.
    """
    stamp = f"{order}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    private = folder / f"new-{stamp}"
    handle = open(private, "w")
    fcntl.flock(handle, fcntl.LOCK_EX)
    path = folder / f"wait-{stamp}"
    os.rename(private, path)
    try:
        yield path.name
    finally:
        path.unlink(missing_ok=True)
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def slot_order(first, count):
    """Slots in the order a run tries them: a run that may take the kept slots tries those first."""
    kept = kept_slots(count) if first == 0 else first
    return random.sample(range(first, kept), kept - first) + random.sample(range(kept, count), count - kept)


def served_before(name, other):
    """Whether the waiter of ticket other goes before the waiter of ticket name.

    A lower class goes first, and within a class the older ticket; the
    loop's critical runs never wait for one another.
    """
    order, other_order = int(name.split("-")[1]), int(other.split("-")[1])
    if other_order != order:
        return other_order < order
    return order != CRITICAL and other < name


def ahead(folder, name):
    """Whether a live waiter goes before this one."""
    return any(path.name != name and served_before(name, path.name) and live(path)
               for path in folder.glob("wait-*"))


@contextlib.contextmanager
def slot():
    """Hold one of the machine's slots while the block runs.

    Each slot is an flock on its own file, so a bench that dies frees its
    slot with it and no count is ever left stale. Every process on the
    machine that shares the folder shares the slots.

    The loop bench's ten transistor cycles are the longest run of CI and
    start only after its pre-run, so its process sets PRIORITY and may take
    the kept slots, which it tries first. Every other bench waits for the
    rest rather than hold the loop back, and so do the loop bench's own
    runs that the pre-run and the short run do not wait for, which it
    starts under yielding(). The spread bench's
    runs are the longest besides the loop's, and nothing in another bench
    waits for them, so its process sets BULK and leaves one slot more to the
    short runs of the model, ring and band-hold benches.

    Waiters are served in order, by class (rank()) and then oldest first.
    Each waiter holds a locked ticket in the folder (ticket()), so no run
    is starved by the luck of the poll.
    """
    folder = slot_folder()
    count = slot_count()
    first = first_slot(count)
    with ticket(folder, rank()) as name:
        while True:
            if not ahead(folder, name):
                for index in slot_order(first, count):
                    handle = open(folder / f"slot{index}", "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    break
                else:
                    handle = None
                if handle is not None:
                    break
            time.sleep(POLL)
    try:
        yield index
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


class Run:
    """One ngspice deck and what its run left."""

    def __init__(self, name, text, folder, stop=None, started=None):
        self.name = name
        self.text = text
        self.folder = pathlib.Path(folder)
        self.stop = stop
        self.started = started
        self.data = None
        self.cpu_s = 0.0
        self.wall_s = 0.0
        self.wait_s = 0.0


def run(job):
    """Run one deck in its folder through the pool, and raise on any failure.

    With job.stop set, the deck must write wave.txt by wrdata, and the last
    time written must reach the stop time.
    """
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / ".spiceinit").write_text(corner_deck.spiceinit())
    (job.folder / "run.sp").write_text(job.text)
    (job.folder / WAVE).unlink(missing_ok=True)

    asked = time.time()
    with slot(), open(job.folder / "run.log", "w") as log:
        began = time.time()
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=job.folder,
                                   stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if job.started is not None:
            job.started.set()
        # wait4 rather than wait, for this child's own CPU time while other threads run theirs
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        ended = time.time()
    job.wait_s = began - asked
    job.wall_s = ended - began
    job.cpu_s = usage.ru_utime + usage.ru_stime
    (job.folder / "usage.txt").write_text(
        f"cpu_s {job.cpu_s:.1f}\nwall_s {job.wall_s:.1f}\nwait_s {job.wait_s:.1f}\n"
        f"started {began:.1f}\nended {ended:.1f}\n")

    check_log(job, process.returncode)
    if job.stop is not None:
        job.data = read_wave(job)
    return job


def check_log(job, code):
    where = f"see {job.folder}/run.log"
    if code != 0:
        raise SimulationError(f"{job.name}: ngspice exited {code}, {where}")
    for line in (job.folder / "run.log").read_text(errors="replace").splitlines():
        text = line.strip()
        lowered = text.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered \
                or "timestep too small" in lowered:
            raise SimulationError(f"{job.name}: {text} ({where})")


def read_wave(job):
    try:
        data = waveform.read_wrdata(job.folder / WAVE)
    except waveform.WaveformError as failure:
        raise SimulationError(f"{job.name}: {failure}") from None
    end = min(float(t[-1]) for t, _ in data.values())
    if end < job.stop * (1 - 1e-6):
        raise SimulationError(f"{job.name}: stopped at {end * 1e9:.3f} ns of {job.stop * 1e9:.3f} ns")
    return data


def node_voltages(path, row=0):
    """Node voltages of one data row of a 'wrdata ... all' file (row -1 is the last)."""
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path}: no node voltages were written")
    names, values = lines[0].split(), lines[1:][row].split()
    if len(names) != len(values):
        raise SimulationError(f"{path}: {len(names)} names against {len(values)} values")
    state = {}
    for node, text in zip(names, values):
        if "#" in node or node == "time":
            continue
        value = float(text)
        if value != value or abs(value) == float("inf"):
            raise SimulationError(f"{path}: {node} is {text}")
        state[node.lower()] = value
    if not state:
        raise SimulationError(f"{path}: the file holds no node voltages")
    return state


def state_lines(nodes):
    """Control lines that print each node's voltage at the last time point of a transient."""
    lines = ["set numdgt=12", "let last = length(time) - 1", "print time[last]"]
    lines += [f"print v({node})[last]" for node in nodes]
    return "\n".join(lines) + "\n"


def printed_state(folder, stop, nodes):
    """Node voltages that state_lines printed into run.log, checked for the stop time and every node."""
    log = (pathlib.Path(folder) / "run.log").read_text(errors="replace")
    end = re.search(r"^time\[last\] = (\S+)$", log, re.M)
    if end is None or float(end.group(1)) < stop * (1 - 1e-6):
        reached = "nothing" if end is None else f"{float(end.group(1)) * 1e9:.3f} ns"
        raise SimulationError(f"{folder}: reached {reached} of {stop * 1e9:.3f} ns")
    found = dict(re.findall(r"^v\((\S+)\)\[last\] = (\S+)$", log, re.M))
    state = {}
    for node in nodes:
        if node not in found:
            raise SimulationError(f"{folder}: no final value of {node}")
        value = float(found[node])
        if value != value or abs(value) == float("inf"):
            raise SimulationError(f"{folder}: {node} ends at {found[node]}")
        state[node] = value
    return state


def together(calls):
    """Call functions side by side and return their results in order.

    Every call is let finish, and the first failure is raised after the last.
    The calls wait for slots of the pool in their own runs.
    """
    calls = list(calls)
    if not calls:
        return []
    results = [None] * len(calls)
    failures = []
    lock = threading.Lock()
    inherited = getattr(_thread, "rank", None)

    def attempt(index):
        # the calls run in threads of their own, which keep the caller's class
        if inherited is not None:
            _thread.rank = inherited
        try:
            results[index] = calls[index]()
        except Exception as failure:
            with lock:
                failures.append(failure)
        finally:
            if inherited is not None:
                del _thread.rank

    with ThreadPoolExecutor(max_workers=len(calls)) as workers:
        list(workers.map(attempt, range(len(calls))))
    if len(failures) > 1:
        raise SimulationError("; ".join(str(failure) for failure in failures))
    if failures:
        raise failures[0]
    return results


def run_all(jobs):
    """Run decks side by side through the pool and return them in order."""
    jobs = list(jobs)
    return together([lambda job=job: run(job) for job in jobs])
