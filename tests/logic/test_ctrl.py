"""CTRL against the loop model"""

import cocotb

from harness import CORNERS, Loop, expected_calibration, load, state_code
from nitka import model

CONFIG, BAND_OVERRIDE, ICP_MANUAL, TARGET_LOW, TARGET_HIGH = 0x00, 0x01, 0x02, 0x03, 0x04
STATUS, ERRORS, BAND, ICP, COUNT_LOW, COUNT_HIGH = 0x05, 0x06, 0x07, 0x08, 0x09, 0x0a
WRITABLE = (CONFIG, BAND_OVERRIDE, ICP_MANUAL, TARGET_LOW, TARGET_HIGH)
GAIN_ON = 0x02
N26 = 0x01
OVERRIDE_ON = 0x04

COLD_START = 25000
COLD_START_LIMIT = 200e-6
LOCK_WINDOW = 256
LOCK_WINDOWS = 4
LOCKING_TIMEOUT = 64
BIAS_CYCLES = 800
WAKE_CLOCK = 150
RELOCK_ERROR = 10e-12
LOCKED_ERROR = 25e-12
OVERRIDE_LOCK = 8000
FAST_DRIFT_HZ = 5e6
FAST_DRIFT_CYCLES = 32
SLOW_DRIFT_HZ = 0.5e6
SLOW_DRIFT_WINDOWS = 400


def report(text):
    print(f"logic: {text}", flush=True)


def in_state(name):
    code = state_code(name)
    return lambda values: values["state"] == code


async def locked_start(dut, corner="tt", n=25, params=None):
    """Cold start with one corner's parameters; returns the loop and its time from reset release (s)."""
    params = params or load(corner)
    loop = Loop(dut, params)
    loop.start()
    release, locked = await loop.cold_start(n, COLD_START)
    assert locked is not None, f"no lock within {COLD_START} cycles of reset release"
    return loop, (locked - release) * 10e-9


def check_calibration(loop, params, n):
    expected = expected_calibration(params, n)
    assert expected is not None, "the band table has no band that brackets the target"
    values = loop.values
    assert values["band"] in expected["bands"], f"band {values['band']}, expected {sorted(expected['bands'])}"
    assert values["icp"] in expected["icp"], f"icp {values['icp']}, expected {sorted(expected['icp'])}"
    return expected


@cocotb.test(timeout_time=400, timeout_unit="us")
@cocotb.parametrize(corner=CORNERS, n=(25, 26))
async def cold_start(dut, corner, n):
    params = load(corner)
    loop, time = await locked_start(dut, corner, n, params)
    values = loop.values
    expected = check_calibration(loop, params, n)
    error = loop.phase_error()
    report(f"cold start {corner} N {n}: {time * 1e6:.1f} us, band {values['band']}, icp {values['icp']}, "
           f"vint {loop.plant.vint:.3f} V, error {error * 1e12:.1f} ps, count difference "
           f"{expected['difference']:.1f}")
    assert values["nsel"] == model.N_VALUES.index(n)
    assert values["out_en"] == 1 and values["clk_valid"] == 1 and values["cal_fail"] == 0
    assert loop.rises("out_en") == loop.rises("clk_valid") == loop.rises("lock"), "out_en rose before lock"
    assert error <= LOCKED_ERROR, f"phase error {error * 1e12:.1f} ps at lock"
    assert time <= COLD_START_LIMIT, f"lock {time * 1e6:.1f} us after the release"
    assert params["vlo_v"] <= loop.plant.vint <= params["vhi_v"], f"vint {loop.plant.vint:.3f} V at lock"


@cocotb.test(timeout_time=400, timeout_unit="us")
@cocotb.parametrize((("fast_band", "point"), [(0, 0.4), (30, 0.6)]))
async def band_range_ends(dut, fast_band, point):
    """Every band moved so that the target falls between fast_band and the next, point of the way to the next.

    The search must reach either end of the band range and keep the band nearer the target.
    """
    params = load("tt")
    target = model.N_VALUES[0] * params["fref_hz"]
    mid = params["vmid_v"]
    fast = model.band_frequency(params, fast_band, mid)
    slow = model.band_frequency(params, fast_band + 1, mid)
    shift = target - (fast - point * (fast - slow))
    for band in params["bands"]:
        band["freq_hz"] = [freq + shift for freq in band["freq_hz"]]

    loop, time = await locked_start(dut, params=params)
    check_calibration(loop, params, 25)
    assert loop.values["band"] == (fast_band if point < 0.5 else fast_band + 1)
    report(f"band range end: target between bands {fast_band} and {fast_band + 1}, "
           f"band {loop.values['band']} chosen, lock {time * 1e6:.1f} us after the release")
    assert params["vlo_v"] <= loop.plant.vint <= params["vhi_v"], f"vint {loop.plant.vint:.3f} V at lock"


@cocotb.test(timeout_time=900, timeout_unit="us")
async def write_n_in_locked(dut):
    """A write of N in LOCKED recalibrates through START to the codes of a cold start at the new N."""
    loop, _ = await locked_start(dut)
    written = loop.cycle
    await loop.write(CONFIG, GAIN_ON | N26)
    started = await loop.until(in_state("START"), 10)
    assert started is not None, "the write of N did not restart through START"
    assert loop.falls("out_en", written) and loop.falls("pump_en", written)
    locked = await loop.until(lambda values: values["lock"] == 1, COLD_START)
    assert locked is not None, "no lock at N = 26 after the write"
    out_rises = loop.rises("out_en", started)
    assert out_rises and out_rises[0] >= locked, "out_en rose during the recalibration"
    after_write = dict(loop.values)
    assert after_write["nsel"] == 1

    await loop.reset()
    await loop.until(in_state("BIAS"), 20)
    await loop.write(CONFIG, GAIN_ON | N26)
    assert await loop.until(lambda values: values["lock"] == 1, COLD_START) is not None
    report(f"N written in LOCKED: band {after_write['band']}, icp {after_write['icp']}; "
           f"cold start at N 26: band {loop.values['band']}, icp {loop.values['icp']}")
    assert (after_write["band"], after_write["icp"]) == (loop.values["band"], loop.values["icp"])


async def failing_calibration(dut, params, bound, what):
    loop = Loop(dut, params)
    loop.start()
    release = await loop.reset()
    failed = await loop.until(lambda values: values["cal_fail"] == 1, bound)
    assert failed is not None, f"no cal_fail within {bound} cycles with {what}"
    assert in_state("FAIL")(loop.values)
    assert not loop.rises("out_en") and not loop.rises("lock"), "out_en or lock rose"
    assert loop.values["vco_en"] == 0 and loop.values["pump_en"] == 0
    report(f"cal_fail with {what}: {(failed - release) * 10e-3:.1f} us after reset release")
    return loop


@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(scale=(0.85, 1.2))
async def calibration_out_of_range(dut, scale):
    """Every band too slow (0.85) or too fast (1.2): the search must fail and raise cal_fail."""
    params = load("tt")
    for band in params["bands"]:
        band["freq_hz"] = [freq * scale for freq in band["freq_hz"]]
    what = "every band too slow" if scale < 1 else "every band too fast"
    await failing_calibration(dut, params, 12000, what)


@cocotb.test(timeout_time=400, timeout_unit="us")
async def calibration_without_clock(dut):
    """The oscillator never starts: fb100 stays still and SEARCH must fail, then a restart recovers."""
    params = load("tt")
    startup = params["osc_startup_s"]
    params["osc_startup_s"] = 1.0
    loop = await failing_calibration(dut, params, 1200, "fb100 stopped")

    params["osc_startup_s"] = startup
    await loop.write(CONFIG, GAIN_ON)
    assert await loop.until(in_state("START"), 10) is not None, "CONFIG did not restart from FAIL"
    assert await loop.until(lambda values: values["lock"] == 1, COLD_START) is not None
    assert loop.values["cal_fail"] == 0


@cocotb.test(timeout_time=400, timeout_unit="us")
async def standby_held_from_reset(dut):
    """standby_req held from reset is taken only once LOCKED has been reached."""
    params = load("tt")
    loop = Loop(dut, params)
    loop.start()
    dut.standby_req.value = 1
    await loop.reset()
    standby = await loop.until(in_state("STANDBY"), COLD_START)
    assert standby is not None, "standby never taken"
    states = loop.states_since(0)
    assert states[-2] == state_code("LOCKED"), f"STANDBY entered from state {states[-2]}"
    assert loop.rises("lock") and loop.rises("lock")[0] < standby
    assert not loop.rises("out_en") and not loop.rises("clk_valid"), "the core clock ran with standby requested"
    report(f"standby held from reset: taken {standby} cycles after reset, from LOCKED")

    # wake, and check the loop when the core clock returns
    woken = loop.cycle
    dut.standby_req.value = 0
    out_rise = await loop.until(lambda values: values["out_en"] == 1, 200)
    assert out_rise == woken + 2 + WAKE_CLOCK, "out_en not 150 cycles after the wake cycle"
    error = loop.phase_error()
    assert error <= RELOCK_ERROR, f"phase error {error * 1e12:.1f} ps when out_en rose"
    locked = await loop.until(lambda values: values["lock"] == 1, 3000)
    assert locked is not None, "no lock after the wake"


@cocotb.test(timeout_time=400, timeout_unit="us")
async def standby_and_wake(dut):
    """Standby stops out_en, then vco_en a cycle later; out_en returns exactly 150 cycles after the wake."""
    loop, _ = await locked_start(dut)
    band, icp = loop.values["band"], loop.values["icp"]
    await loop.cycles(300)

    # enter standby from mid-cycle
    requested = loop.cycle
    dut.standby_req.value = 1
    entered = await loop.until(in_state("STANDBY"), 10)
    assert entered == requested + 3, f"STANDBY {entered - requested} cycles after the request"
    for name in ("out_en", "clk_valid", "pump_en", "div_run", "lock"):
        assert loop.falls(name, requested) == [entered], f"{name} did not fall with STANDBY"
    assert loop.rises("hold", requested) == [entered]
    await loop.cycles(2)
    assert loop.falls("vco_en", requested) == [entered + 1], "vco_en did not fall one cycle after out_en"

    # try a write that must be refused
    await loop.write(CONFIG, GAIN_ON | N26)
    await loop.cycles(2000)
    assert loop.values["nsel"] == 0 and (loop.values["band"], loop.values["icp"]) == (band, icp)
    assert await loop.read_register(ERRORS) == 0x01

    # wake from mid-cycle
    woken = loop.cycle
    dut.standby_req.value = 0
    wake_cycle = woken + 2
    out_rise = await loop.until(lambda values: values["out_en"] == 1, 200)
    assert loop.rises("vco_en", woken) == [wake_cycle + 1], "WAKE not entered on the edge after the wake cycle"
    assert out_rise == wake_cycle + WAKE_CLOCK, f"out_en {out_rise - wake_cycle} cycles after the wake cycle"
    assert loop.rises("clk_valid", woken) == [out_rise]
    error = loop.phase_error()
    report(f"wake: out_en {out_rise - wake_cycle} cycles after the wake cycle, phase error there "
           f"{error * 1e12:.2f} ps")
    assert error <= RELOCK_ERROR, f"phase error {error * 1e12:.1f} ps when out_en rose"
    assert await loop.until(lambda values: values["lock"] == 1, 3000) is not None


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def slipping_loop(dut):
    """An oscillator that drifts slowly past the loop's reach slips cycles, and lock must drop.

    The drift is fast until vint nears the top of its range and then slows to 0.5 MHz a window, so the loop
    starts to slip at a small frequency error. Lock must drop while every window still reads within one
    count, which a check of single windows can't tell from a locked loop.
    """
    params = load("tt")
    loop, _ = await locked_start(dut, params=params)
    plant = loop.plant
    target = model.N_VALUES[0] * params["fref_hz"]
    drifted = loop.cycle

    # drift at about 15 MHz/us, which the loop follows, until vint is halfway from vhi to the band's last point
    vint_points, _ = model.band_curve(params, loop.values["band"])
    follow_vint = (params["vhi_v"] + vint_points[-1]) / 2
    while plant.vint < follow_vint and plant.drift_hz > -target / 10:
        plant.drift_hz -= FAST_DRIFT_HZ
        await loop.cycles(FAST_DRIFT_CYCLES)
    assert not loop.falls("lock", drifted), "lock dropped while the loop could still follow the drift"
    slowed = loop.cycle

    # drift slowly until lock drops
    def slipped(values):
        plant.drift_hz -= SLOW_DRIFT_HZ / LOCK_WINDOW
        return values["lock"] == 0

    lost = await loop.until(slipped, SLOW_DRIFT_WINDOWS * LOCK_WINDOW)
    assert lost is not None, "lock held while the loop slipped"

    # count the divider's edges in each window before the drop, against two a clk100 cycle
    times = [time for time, _ in plant.edges]
    span = LOCK_WINDOW * 2 / params["fref_hz"]
    slips = [sum(1 for time in times if times[-1] - (index + 1) * span < time <= times[-1] - index * span)
             - 2 * LOCK_WINDOW for index in range(2 * LOCK_WINDOWS)]
    error_hz = sum(slips) / len(slips) / span * model.N_VALUES[0]
    report(f"slipping loop: lock dropped {(lost - slowed) / LOCK_WINDOW:.1f} windows into the slow drift, "
           f"divider edges off by {slips} in the last windows, {error_hz / 1e6:.1f} MHz")
    assert all(abs(slip) <= 2 for slip in slips), "a window was more than one fb100 count off"
    assert any(slips), "lock dropped without a slip"
    assert loop.falls("out_en", drifted) == [lost]
    assert in_state("START")(loop.values) or await loop.until(in_state("START"), 4) is not None, \
        "loss of lock did not restart through START"

    plant.drift_hz = 0.0
    assert await loop.until(lambda values: values["lock"] == 1, COLD_START) is not None


@cocotb.test(timeout_time=600, timeout_unit="us")
async def writes_in_locked(dut):
    """Writes in LOCKED: the calibration settings are taken quietly, CONFIG and an override band restart."""
    params = load("tt")
    loop, _ = await locked_start(dut, params=params)
    band, icp = loop.values["band"], loop.values["icp"]

    # take the settings of the next calibration without a restart
    since = loop.cycle + 1
    neighbours = [code for code in (band - 1, band + 1) if 0 <= code < model.BANDS]
    override = min(neighbours, key=lambda code: abs(model.lock_vint(params, code, 25) - params["vmid_v"]))
    manual = 3 if icp != 3 else 4
    await loop.write(ICP_MANUAL, manual)
    await loop.write(BAND_OVERRIDE, override)
    await loop.write(TARGET_HIGH, 0x04)
    assert loop.states_since(since) == [], "a write of a calibration setting restarted the loop"
    assert (loop.values["band"], loop.values["icp"], loop.values["lock"]) == (band, icp, 1)
    assert await loop.read_register(ICP_MANUAL) == manual
    assert await loop.read_register(BAND_OVERRIDE) == override
    assert await loop.read_register(ERRORS) == 0x00

    # restart with the override on and gain calibration off
    written = loop.cycle
    await loop.write(CONFIG, OVERRIDE_ON)
    assert await loop.until(in_state("START"), 10) is not None, "CONFIG did not restart from LOCKED"
    locked = await loop.until(lambda values: values["lock"] == 1, OVERRIDE_LOCK)
    assert locked is not None, f"no lock within {OVERRIDE_LOCK} cycles on the override band"
    assert not [state for state in loop.states_since(written) if state == state_code("GAIN")]
    assert (loop.values["band"], loop.values["icp"]) == (override, manual)
    report(f"override: band {override}, icp {manual}, locked {(locked - written) * 10e-3:.1f} us after CONFIG")

    # a new override band restarts while the override is on
    written = loop.cycle
    await loop.write(BAND_OVERRIDE, band)
    assert await loop.until(in_state("START"), 10) is not None, "BAND_OVERRIDE did not restart"
    assert await loop.until(lambda values: values["lock"] == 1, OVERRIDE_LOCK) is not None
    assert loop.values["band"] == band
    assert await loop.read_register(ERRORS) == 0x00


@cocotb.test(timeout_time=700, timeout_unit="us")
async def locking_timeout(dut):
    """A loop that can't lock leaves LOCKING after exactly 64 windows, through START."""
    params = load("tt")
    loop = Loop(dut, params)
    loop.start()
    await loop.reset()
    locking = await loop.until(in_state("LOCKING"), COLD_START)
    assert locking is not None, "LOCKING never reached"
    loop.plant.drift_hz = -0.05 * model.N_VALUES[0] * params["fref_hz"]

    started = await loop.until(in_state("START"), (LOCKING_TIMEOUT + 2) * LOCK_WINDOW)
    assert started is not None, "LOCKING did not time out"
    assert not loop.rises("lock", locking) and not loop.rises("out_en", locking)
    report(f"LOCKING time-out after {(started - locking) / LOCK_WINDOW:.2f} windows")
    assert started - locking == LOCKING_TIMEOUT * LOCK_WINDOW

    loop.plant.drift_hz = 0.0
    assert await loop.until(lambda values: values["lock"] == 1, COLD_START) is not None


@cocotb.test(timeout_time=50, timeout_unit="us")
async def bias_wait(dut):
    """BIAS waits 800 cycles (8 us) before the oscillator starts."""
    loop = Loop(dut, load("tt"))
    loop.start()
    release = await loop.reset()
    started = await loop.until(in_state("START"), BIAS_CYCLES + 20)
    assert started is not None, "START not reached"
    bias = loop.rises("bias_en", release)
    assert len(bias) == 1, "bias_en did not rise once"
    assert not loop.rises("vco_en", release) or loop.rises("vco_en", release)[0] == started
    report(f"BIAS: {started - bias[0]} cycles from bias_en to START")
    assert started - bias[0] == BIAS_CYCLES


@cocotb.test(timeout_time=400, timeout_unit="us")
async def register_writes(dut):
    """Writes in calibration are refused and reserved writes ignored, with nothing else changed."""
    params = load("tt")
    loop = Loop(dut, params)
    loop.start()
    await loop.reset()

    # take a write in BIAS and read it back
    await loop.until(in_state("BIAS"), 20)
    await loop.write(ICP_MANUAL, 0x09)
    assert await loop.read_register(ICP_MANUAL) == 0x09
    assert await loop.read_register(ERRORS) == 0x00

    # refuse writes in SEARCH and GAIN
    await loop.until(in_state("SEARCH"), 1000)
    await loop.write(CONFIG, GAIN_ON | N26)
    await loop.until(in_state("GAIN"), 12000)
    await loop.write(TARGET_LOW, 0x55)
    assert await loop.read_register(CONFIG) == GAIN_ON
    assert await loop.read_register(TARGET_LOW) == 0x0d
    assert await loop.read_register(ERRORS) == 0x01
    assert await loop.read_register(ERRORS) == 0x00, "ERRORS not cleared by its read"
    assert loop.values["nsel"] == 0

    assert await loop.until(lambda values: values["lock"] == 1, COLD_START) is not None
    check_calibration(loop, params, 25)

    # write reserved and read-only addresses in LOCKED
    addresses = WRITABLE + (BAND, ICP)
    before = [await loop.read_register(address) for address in addresses]
    outputs = dict(loop.values)
    since = loop.cycle
    for address in (STATUS, BAND, ICP, COUNT_LOW, 0x0b, 0x1f):
        await loop.write(address, 0xff)
    assert await loop.read_register(STATUS) & 0x08, "STATUS does not flag the error"
    assert await loop.read_register(ERRORS) == 0x02
    assert [await loop.read_register(address) for address in addresses] == before
    assert [await loop.read_register(address) for address in (0x0b, 0x10, 0x1f)] == [0, 0, 0]
    assert loop.states_since(since) == [], "the state changed"
    for name in ("band", "icp", "nsel", "lock", "out_en", "pump_en"):
        assert loop.values[name] == outputs[name], f"{name} changed"
    report("register writes: refused in SEARCH and GAIN, reserved ignored in LOCKED")
