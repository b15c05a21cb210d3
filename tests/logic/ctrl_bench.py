"""Self-checking cocotb bench of clockgen_ctrl, closed around the loop plant."""
import json
import os

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from plant import FREF, NSEL_DIVIDE, TREF, ModelPlant as Plant, band_distances, nearest_band
from clockgen.model import BAND_STEP, PUMP_CODES, ROOT, load_parameters, sequencer_timing

STATE = {"IDLE": 0, "PRESET": 1, "SEARCH": 2, "EQUALIZE": 3, "LOCKING": 4,
         "LOCKED": 5, "CAL_FAIL": 6}
ADDR_CTRL, ADDR_STATUS, ADDR_BAND = 0x0, 0x1, 0x2
CTRL_RESET = 0x0D
LOL_STICKY = 0x02

LOCK_BUDGET = 4000
PRESET_WAIT = sequencer_timing()["preset"]
FIRST_BAND = 4
COUNTING = 2
HOLD = 1100
RAMP_SHARE = 0.1
RAMP_FLOOR_PS = 2
COUNT_BUDGET = 1 / 3
RESET_CASES = (("tt", "high"), ("ss", "high"), ("ff", "high"), ("ss", "low"))

CORNERS = ("tt", "ss", "ff")
DIVIDES = (6, 7, 8)

EXPECTED_CHECKS = (
    ["register_reset_values", "icp_write_read", "unmapped_reads_zero"]
    + [f"{kind}_{corner}_n{n}" for corner in CORNERS for n in DIVIDES
       for kind in ("band", "lock", "sequence")]
    + ["end_band_0", "end_band_7", "thermometer_decode"]
    + ["band_override_lock", "icp_follows_band"]
    + ["enable_off_idle", "enable_on_relock", "equalizer_disabled", "restart_during_search"]
    + ["cal_fail_no_band", "cal_fail_final", "cal_fail_restart", "search_reaches_band_0"]
    + ["cal_fail_gap"]
    + ["railed_never_locked", "railed_searched_twice", "railed_cal_fail"]
    + ["loss_detected", "preset_wait_after_loss", "loss_relock", "lol_write_clear",
       "losses_forgotten", "second_loss_cal_fail"]
    + ["band_reset_first"] + [f"reset_in_lock_{corner}_{rail}" for corner, rail in RESET_CASES]
)


def corner_parameters(corner):
    """The model bench's figures of a corner, as make model-params recorded them."""
    return load_parameters(ROOT / "tests" / "cases" / f"model_params_{corner}.json")


def record(name, passed, detail=""):
    if name not in EXPECTED_CHECKS:
        raise ValueError(f"check {name} is not in the list")
    line = {"name": name, "passed": bool(passed), "detail": detail}
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        results.write(json.dumps(line) + "\n")
    cocotb.log.info("%s %s %s", "pass" if passed else "miss", name, detail)


def ctrl_word(nsel=2, enable=1, eq_en=1, override=0, manual=0):
    return enable | nsel << 1 | eq_en << 3 | override << 4 | manual << 5


def nsel_of(divide):
    return {n: code for code, n in NSEL_DIVIDE.items()}[divide]


def thermometer(band):
    return (1 << band) - 1


class Loop:
    """Drives ref and fb from the plant and feeds the logic's outputs back."""

    WATCHED = ("state", "locked", "cal_fail", "preset", "cp_en", "eq_en", "band", "icp", "lol")

    def __init__(self, dut, params, phase=0.3):
        self.dut = dut
        self.plant = Plant(params, phase)
        self.plant_parameters = params
        self.origin = int(get_sim_time("ps")) + 1000
        self.now = int(get_sim_time("ps"))
        self.half = 0
        self.cycle = 0
        self.values = {}
        self.changes = []
        self.thermometer_errors = 0
        self.counting_since = None
        self.windows = []

        dut.ref_clk.value = 0
        dut.fb.value = 0
        dut.phase_ok.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0

    async def wait_until(self, seconds):
        target = self.origin + round(seconds * 1e12)
        if target > self.now:
            await Timer(target - self.now, units="ps")
            self.now = target

    def sample(self):
        dut = self.dut
        values = {
            "state": dut.state.value.integer,
            "locked": dut.locked.value.integer,
            "cal_fail": dut.cal_fail.value.integer,
            "preset": dut.preset.value.integer,
            "cp_en": dut.cp_en.value.integer,
            "eq_en": dut.eq_en.value.integer,
            "band": dut.band.value.integer,
            "icp": dut.icp.value.integer,
            "lol": dut.regs.lol_sticky.value.integer,
        }
        for name in self.WATCHED:
            if self.values.get(name) != values[name]:
                self.changes.append((self.cycle, name, values[name]))
        self.values = values
        if dut.th.value.integer != thermometer(values["band"]):
            self.thermometer_errors += 1

        # the plant's own fb cycles over each count window of the search
        counting = dut.band_search.phase.value.integer == COUNTING
        if counting and self.counting_since is None:
            self.counting_since = (self.cycle, self.plant.phase, values["band"])
        elif not counting and self.counting_since is not None:
            begin, phase, band = self.counting_since
            self.windows.append((begin, band, self.plant.phase - phase))
            self.counting_since = None
        self.plant.set_controls(values["band"], values["icp"], values["preset"],
                                values["cp_en"], dut.nsel.value.integer, values["eq_en"])

    async def run(self, cycles, until=None):
        """Run whole ref cycles, stopping after a falling ref edge."""
        end = self.cycle + cycles
        while self.cycle < end:
            ref_time = self.half * TREF / 2
            fb_time, target = self.plant.next_fb_edge()
            if ref_time <= fb_time:
                await self.wait_until(ref_time)
                self.plant.advance(ref_time)
                self.half += 1
                if self.half % 2 == 1:
                    self.dut.ref_clk.value = 1
                    self.plant.ref_rise()
                else:
                    self.dut.ref_clk.value = 0
                    self.dut.phase_ok.value = int(self.plant.judge_phase(ref_time - TREF / 2))
                    self.cycle += 1
                    self.sample()
                    if until is not None and until(self.values):
                        break
            else:
                await self.wait_until(fb_time)
                self.plant.advance(fb_time)
                self.dut.fb.value = int(self.plant.fb_edge(target))

    async def reset(self):
        self.dut.rst_n.value = 1
        await Timer((self.origin - self.now) // 2, units="ps")
        self.now = int(get_sim_time("ps"))
        self.dut.rst_n.value = 0
        await self.run(4)
        self.dut.rst_n.value = 1
        await self.run(4)

    async def pulse_reset(self, cycles):
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1

    async def write(self, addr, data):
        self.dut.addr.value = addr
        self.dut.wdata.value = data
        self.dut.we.value = 1
        await self.run(1)
        self.dut.we.value = 0

    async def read(self, addr):
        self.dut.addr.value = addr
        await self.run(1)
        return self.dut.rdata.value.integer

    # history
    def became(self, name, value=1, since=0):
        return [c for c, n, v in self.changes if n == name and v == value and c >= since]

    def ever(self, name, value=1, since=0):
        return bool(self.became(name, value, since))

    def bands_seen(self, since=0):
        return {v for c, n, v in self.changes if n == "band" and c >= since}

    def visits(self, state, since=0):
        return len(self.became("state", STATE[state], since))


def locked_now(values):
    return values["locked"] == 1


def failed_now(values):
    return values["cal_fail"] == 1


def pump_off(values):
    return values["cp_en"] == 0


async def start(dut, params, divide=8):
    loop = Loop(dut, params)
    await loop.reset()
    await loop.write(ADDR_CTRL, ctrl_word(nsel=nsel_of(divide)))
    return loop


@cocotb.test()
async def registers(dut):
    loop = Loop(dut, corner_parameters("tt"))
    await loop.reset()

    ctrl = await loop.read(ADDR_CTRL)
    icp = [await loop.read(0x8 + band) for band in range(8)]
    status = await loop.read(ADDR_STATUS)
    record("register_reset_values", ctrl == CTRL_RESET and icp == list(PUMP_CODES)
           and status & 0x07 == 0,
           f"CTRL 0x{ctrl:02x}, ICP {icp}, STATUS 0x{status:02x}")

    await loop.write(0xD, 0x9)
    await loop.write(0x8, 0x3)
    written = [await loop.read(0xD), await loop.read(0x8), await loop.read(0xC)]
    record("icp_write_read", written == [9, 3, PUMP_CODES[4]], f"ICP5, ICP0, ICP4 read {written}")

    unmapped = [await loop.read(addr) for addr in range(3, 8)]
    record("unmapped_reads_zero", unmapped == [0] * 5, f"0x3 to 0x7 read {unmapped}")


async def lock_case(dut, corner, divide):
    params = corner_parameters(corner)
    expected, distance = nearest_band(params, divide)
    loop = await start(dut, params, divide)
    begin = loop.cycle
    await loop.run(LOCK_BUDGET, until=locked_now)

    # Each count reads whole edges, so it lies within one edge of the ring's
    # own count, and a band less than two counts further than the nearest is
    # an equal choice (tt at N = 7 sits between bands 3 and 4).
    band = loop.values["band"]
    chosen = band_distances(params, divide)[band]
    record(f"band_{corner}_n{divide}", chosen < distance + 2,
           f"band {band} at {chosen:.1f} counts from 64 at vdd/2, nearest band {expected} at {distance:.1f}")

    locked_at = loop.cycle - begin if loop.values["locked"] else None
    pump_on = loop.became("cp_en")
    acquired = loop.cycle - pump_on[0] if locked_at is not None and pump_on else None
    if locked_at is not None:
        await loop.run(HOLD, until=lambda values: not values["locked"])
    error = loop.plant.phase_error
    ramp = loop.plant.model.ramp_error(band)
    held = locked_at is not None and loop.values["locked"] == 1 and not loop.ever("lol", 1)
    steady = error is not None and abs(error - ramp) * 1e12 < RAMP_SHARE * abs(ramp) * 1e12 + RAMP_FLOOR_PS
    record(f"lock_{corner}_n{divide}", held and steady,
           f"locked {locked_at} cycles after the CTRL write "
           f"({(locked_at or 0) * TREF * 1e6:.2f} us) and {acquired} after cp_en, held {HOLD} cycles, "
           f"phase error {error * 1e12 if error is not None else float('nan'):.1f} ps against "
           f"{ramp * 1e12:.1f} ps for the slow path's drift")

    equalizer_on = loop.became("eq_en")
    pump_on = loop.became("cp_en")
    preset_off = loop.became("preset", 0)
    in_order = (len(equalizer_on) == 1 and len(pump_on) == 1 and preset_off == pump_on
                and equalizer_on[0] < pump_on[0])
    record(f"sequence_{corner}_n{divide}", in_order and loop.values["icp"] == PUMP_CODES[band],
           f"eq_en at {equalizer_on}, cp_en at {pump_on}, preset low at {preset_off}, "
           f"icp {loop.values['icp']}")
    return loop, band


async def lock_corner(dut, corner):
    thermometer_errors = 0
    for divide in DIVIDES:
        loop, band = await lock_case(dut, corner, divide)
        thermometer_errors += loop.thermometer_errors
        if corner == "ff" and divide == 6:
            record("end_band_7", band == 7, f"N 6 at ff takes band {band}")
    return thermometer_errors


async def shifted_search(dut, corner, divide, steps):
    """The band chosen with every band of a corner moved by whole band steps (negative: slower)."""
    params = corner_parameters(corner)
    for key in ("band_f_mid_hz", "band_kv_hz_per_v", "band_kc_hz_per_v"):
        params[key] = [value * BAND_STEP ** steps for value in params[key]]
    params.pop("lock", None)
    loop = await start(dut, params, divide)
    await loop.run(LOCK_BUDGET, until=locked_now)
    return loop.values["band"]


@cocotb.test()
async def lock_at_every_corner(dut):
    thermometer_errors = 0
    for corner in CORNERS:
        thermometer_errors += await lock_corner(dut, corner)

    # With 21% band steps N = 8 at ss locks in band 1, so the ss plant is
    # moved one band slower for the band-0 end of the search.
    band = await shifted_search(dut, "ss", 8, -1)
    record("end_band_0", band == 0, f"N 8 at ss with every band one step slower takes band {band}")
    record("thermometer_decode", thermometer_errors == 0,
           f"{thermometer_errors} cycles with th not matching band")


@cocotb.test()
async def band_override(dut):
    params = corner_parameters("tt")
    loop = Loop(dut, params)
    await loop.reset()
    await loop.write(0x8 + 2, 6)
    await loop.write(ADDR_CTRL, ctrl_word(override=1, manual=2))
    since = loop.cycle
    await loop.run(LOCK_BUDGET, until=locked_now)
    band_register = await loop.read(ADDR_BAND)
    record("band_override_lock",
           loop.values["locked"] == 1 and loop.values["band"] == 2 and band_register == 2
           and loop.visits("SEARCH", since) == 0,
           f"band {loop.values['band']}, BAND reads {band_register}, locked {loop.values['locked']}, "
           f"searches {loop.visits('SEARCH', since)}")
    record("icp_follows_band", loop.values["icp"] == 6, f"icp {loop.values['icp']} in band 2")


@cocotb.test()
async def enable_writes(dut):
    loop = await start(dut, corner_parameters("tt"))
    await loop.run(LOCK_BUDGET, until=locked_now)
    await loop.write(ADDR_CTRL, ctrl_word(enable=0))
    since = loop.cycle
    await loop.run(4)
    outputs = {name: loop.values[name] for name in ("state", "preset", "cp_en", "eq_en", "locked")}
    await loop.run(500)
    record("enable_off_idle",
           outputs == {"state": STATE["IDLE"], "preset": 1, "cp_en": 0, "eq_en": 0, "locked": 0}
           and loop.values["state"] == STATE["IDLE"] and loop.visits("SEARCH", since) == 0,
           f"4 cycles after enable was written 0: {outputs}")

    await loop.write(ADDR_CTRL, ctrl_word())
    since = loop.cycle
    await loop.run(LOCK_BUDGET, until=locked_now)
    record("enable_on_relock", loop.values["locked"] == 1 and loop.visits("SEARCH", since) == 1,
           f"locked {loop.cycle - since} cycles after enable was written 1")

    await loop.write(ADDR_CTRL, ctrl_word())
    await loop.run(LOCK_BUDGET, until=lambda values: values["state"] == STATE["SEARCH"])
    await loop.run(20)
    await loop.write(ADDR_CTRL, ctrl_word(nsel=nsel_of(6)))
    since = loop.cycle
    await loop.run(LOCK_BUDGET, until=locked_now)
    expected, _ = nearest_band(loop.plant_parameters, 6)
    searched = loop.became("state", STATE["SEARCH"], since)
    moved = [c for c, name, _ in loop.changes
             if name == "band" and since <= c < (searched[0] if searched else loop.cycle)]
    record("restart_during_search",
           loop.values["locked"] == 1 and loop.values["band"] == expected
           and len(searched) == 1 and not moved,
           f"N 6 written 20 cycles into a search for N 8: locked {loop.values['locked']} "
           f"after {loop.cycle - since} cycles in band {loop.values['band']} (nearest {expected}), "
           f"band moved at {moved} before the new search")

    await loop.write(ADDR_CTRL, ctrl_word(eq_en=0))
    since = loop.cycle
    await loop.run(LOCK_BUDGET, until=locked_now)
    record("equalizer_disabled", loop.values["locked"] == 1 and loop.values["eq_en"] == 0
           and not loop.ever("eq_en", 1, since),
           f"CTRL eq_en 0: locked {loop.values['locked']}, eq_en rose at {loop.became('eq_en', 1, since)}")


@cocotb.test()
async def calibration_failure(dut):
    params = corner_parameters("tt")
    params["band_f_mid_hz"] = [f * 0.5 for f in params["band_f_mid_hz"]]
    params["band_kv_hz_per_v"] = [kv * 0.5 for kv in params["band_kv_hz_per_v"]]
    loop = await start(dut, params)
    await loop.run(LOCK_BUDGET, until=failed_now)
    failed_at = loop.cycle
    record("cal_fail_no_band",
           loop.values["cal_fail"] == 1 and not loop.ever("cp_en") and not loop.ever("locked"),
           f"cal_fail {loop.values['cal_fail']} at cycle {failed_at}, band {loop.values['band']}")
    record("search_reaches_band_0", 0 in loop.bands_seen(), f"bands counted {sorted(loop.bands_seen())}")

    await loop.run(3000)
    final = (loop.values["state"] == STATE["CAL_FAIL"] and loop.values["preset"] == 1
             and not loop.ever("cp_en") and not loop.ever("locked") and not loop.ever("eq_en"))
    record("cal_fail_final", final, f"state {loop.values['state']}, preset {loop.values['preset']} "
           "after 3000 more cycles")

    since = loop.cycle
    await loop.write(ADDR_CTRL, ctrl_word())
    await loop.run(LOCK_BUDGET, until=failed_now)
    record("cal_fail_restart",
           loop.visits("SEARCH", since) == 1 and loop.values["cal_fail"] == 1,
           f"searches after the write {loop.visits('SEARCH', since)}, cal_fail {loop.values['cal_fail']}")


@cocotb.test()
async def calibration_gap(dut):
    params = corner_parameters("tt")
    target = 8 * FREF
    params["band_f_mid_hz"] = [target * 1.16 ** (5 - 2 * band) for band in range(8)]
    params["band_kv_hz_per_v"] = list(params["band_f_mid_hz"])
    counts = [64 * f / target for f in params["band_f_mid_hz"][2:4]]
    loop = await start(dut, params)
    await loop.run(LOCK_BUDGET, until=failed_now)
    record("cal_fail_gap", loop.values["cal_fail"] == 1 and not loop.ever("locked"),
           f"bands 2 and 3 count {counts[0]:.1f} and {counts[1]:.1f} at vdd/2; "
           f"cal_fail {loop.values['cal_fail']}, band {loop.values['band']}")


@cocotb.test()
async def railed_loop(dut):
    params = corner_parameters("tt")
    target = 8 * FREF
    low, high = params["window_v"]
    half_window = (high - low) / 2
    narrow = 0.04 / half_window
    top = target * (1 - 1 / 357)
    centre = top / (1 + narrow * half_window)
    params["band_f_mid_hz"] = [centre * BAND_STEP ** (3 - band) for band in range(8)]
    params["band_kv_hz_per_v"] = [narrow * f for f in params["band_f_mid_hz"]]
    # The slow path would lift the ring to the target within some 100 us, so
    # it is taken as already at the end of its own range.
    params["band_kc_hz_per_v"] = [0.0] * 8
    loop = await start(dut, params)
    await loop.run(LOCK_BUDGET, until=lambda values: values["cp_en"] == 1)
    await loop.run(200, until=pump_off)
    phase, cycles = loop.plant.phase, loop.cycle
    await loop.run(1000, until=pump_off)
    span = loop.cycle - cycles
    slipped = span - (loop.plant.phase - phase)
    slip = f"one cycle in {span / slipped:.0f}" if span >= 500 and slipped > 0 else "not measured"

    await loop.run(12000, until=failed_now)
    record("railed_never_locked", not loop.ever("locked"),
           f"fb slip {slip} at the top of band 3; locked rose at {loop.became('locked')}")
    record("railed_searched_twice", loop.visits("SEARCH") == 2 and loop.values["lol"] == 1,
           f"searches {loop.visits('SEARCH')}, lol_sticky {loop.values['lol']}")
    record("railed_cal_fail", loop.values["cal_fail"] == 1,
           f"cal_fail {loop.values['cal_fail']} at cycle {loop.cycle}")


@cocotb.test()
async def loss_and_recovery(dut):
    params = corner_parameters("tt")
    loop = await start(dut, params)
    await loop.run(LOCK_BUDGET, until=locked_now)
    await loop.run(HOLD)
    band = loop.values["band"]

    loop.plant.swallow(3)
    since = loop.cycle
    await loop.run(200, until=lambda values: values["locked"] == 0)
    lost_after = loop.cycle - since
    lost_at = loop.cycle
    await loop.run(2)
    record("loss_detected", loop.values["locked"] == 0 and loop.values["lol"] == 1,
           f"locked fell {lost_after} cycles after fb missed 3 edges, lol_sticky {loop.values['lol']}")

    await loop.run(LOCK_BUDGET, until=locked_now)
    searched = loop.became("state", STATE["SEARCH"], since)
    wait = searched[0] - lost_at if searched else None
    record("preset_wait_after_loss", wait is not None and wait >= PRESET_WAIT,
           f"search began {wait} cycles after locked fell")

    record("loss_relock", loop.values["locked"] == 1 and loop.values["band"] == band,
           f"locked again {loop.cycle - since} cycles after the glitch in band {loop.values['band']}")

    before = await loop.read(ADDR_STATUS)
    await loop.write(ADDR_STATUS, LOL_STICKY)
    after = await loop.read(ADDR_STATUS)
    record("lol_write_clear", before & LOL_STICKY and not after & LOL_STICKY and after & 1,
           f"STATUS 0x{before:02x} before the write, 0x{after:02x} after")

    await loop.run(HOLD)
    loop.plant.swallow(3)
    since = loop.cycle
    await loop.run(LOCK_BUDGET, until=lambda values: values["locked"] == 0)
    await loop.run(LOCK_BUDGET, until=lambda values: locked_now(values) or failed_now(values))
    record("losses_forgotten", loop.values["locked"] == 1 and not loop.ever("cal_fail", 1, since),
           f"a loss after {HOLD} cycles of lock: locked {loop.values['locked']}, "
           f"cal_fail {loop.values['cal_fail']}")

    await loop.run(200)
    loop.plant.swallow(3)
    await loop.run(LOCK_BUDGET, until=lambda values: values["locked"] == 0)
    await loop.run(LOCK_BUDGET, until=lambda values: locked_now(values) or failed_now(values))
    record("second_loss_cal_fail", loop.values["cal_fail"] == 1 and loop.values["preset"] == 1,
           f"a loss 200 cycles after relock: cal_fail {loop.values['cal_fail']}, "
           f"preset {loop.values['preset']}")


@cocotb.test()
async def reset_in_lock(dut):
    loop = Loop(dut, corner_parameters("tt"))
    await loop.reset()
    first = [v for _, name, v in loop.changes if name == "band"][:1]
    record("band_reset_first", first == [FIRST_BAND] and loop.thermometer_errors == 0
           and loop.values["icp"] == PUMP_CODES[FIRST_BAND],
           f"band {first} in and after reset, icp {loop.values['icp']}, "
           f"{loop.thermometer_errors} cycles with th not matching band")

    # A short reset in lock, with both filter nodes and vcoarse at a rail, as
    # after a loop that had railed for long. The first count of the search
    # that follows must come within a third of a count of the settled one.
    # The reset also puts nsel back to N = 8.
    for corner, rail in RESET_CASES:
        params = corner_parameters(corner)
        loop = await start(dut, params)
        await loop.run(LOCK_BUDGET, until=locked_now)
        locked = loop.values["locked"] == 1
        plant = loop.plant.model
        level = plant.high if rail == "high" else plant.low
        plant.vctrl = plant.n1 = plant.vcoarse = level
        await loop.pulse_reset(2)
        released = loop.cycle
        loop.windows = []
        await loop.run(PRESET_WAIT + 200, until=lambda values: bool(loop.windows))
        searched = loop.became("state", STATE["SEARCH"], released)
        wait = searched[0] - released if searched else None
        if loop.windows:
            begin, band, counted = loop.windows[0]
            settled = 64 * plant.frequency(band, plant.centre, plant.centre) / (loop.plant.divide * FREF)
            gap = counted - settled
        else:
            band, counted, settled, gap = None, float("nan"), float("nan"), float("nan")
        record(f"reset_in_lock_{corner}_{rail}",
               locked and wait is not None and wait >= PRESET_WAIT and abs(gap) <= COUNT_BUDGET,
               f"reset in lock with vctrl, n1 and vcoarse at {level:.3f} V: search {wait} cycles after the "
               f"release, first count in band {band} {counted:.3f} against {settled:.3f} settled "
               f"({gap:+.3f})")
