"""CTRL closed around the loop model"""

import heapq
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Event, Timer

from nitka import model

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "slow", "fast")
CONTROLS = ("band", "icp", "preset", "pump_en", "hold", "vco_en", "div_run", "nsel")
STATUS = ("out_en", "lock", "cal_fail", "clk_valid", "bias_en", "state")
STATES = ("RESET", "BIAS", "START", "SEARCH", "GAIN", "CLOSE", "LOCKING", "LOCKED", "STANDBY", "WAKE", "FAIL")
CYCLE_NS = 10

# CTRL's defaults, as doc/ctrl.md gives them
GAIN_WINDOW = 4096
NEAR_WINDOW = 2048
GAIN_TARGET = 1037


def params_path(corner):
    folder = Path(os.environ.get("LOGIC_PARAMS_DIR", ROOT / "tests" / "cases"))
    return folder / f"params_{corner}.json"


def load(corner):
    return model.load_params(params_path(corner))


def state_code(name):
    return STATES.index(name)


class Loop:
    """Drives clk100 and fb100 from the plant's edges and feeds CTRL's outputs back to it.

    CTRL's outputs are read once a clk100 cycle, at the rising ref edge between two clk100 edges, and the
    plant latches them on every ref edge, as the analog retiming does. Waiters are checked at each read,
    so every wait is bounded by a count of clk100 cycles.
    """

    def __init__(self, dut, params, release_phase=0.5):
        self.dut = dut
        self.plant = model.Plant(params, release_phase)
        self.period_ps = round(1e12 / params["fref_hz"])
        self.cycle = 0
        self.values = {}
        self.history = []
        self.waiters = []
        self.task = None

        # look the handles up once, since the loop reads and drives them every cycle
        self.outputs = [(name, getattr(dut, name)) for name in CONTROLS + STATUS]
        self.inputs = {name: getattr(dut, name) for name in ("clk100", "fb100")}

    def start(self):
        dut = self.dut
        dut.clk100.value = 0
        dut.fb100.value = 0
        dut.standby_req.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.rst_n.value = 0
        self.task = cocotb.start_soon(self._drive())

    def read(self):
        values = {name: int(handle.value) for name, handle in self.outputs}
        previous = self.values
        for name, value in values.items():
            if previous.get(name) != value:
                self.history.append((self.cycle, name, value))
        self.values = values
        return values

    async def _drive(self):
        pending = []
        ref = 0
        now = 0
        while True:
            # sample CTRL once a clk100 cycle, between its edges
            if ref % 2 == 1:
                self.read()
                self.plant.set_controls(**{name: self.values[name] for name in CONTROLS})
                self._check_waiters()

            end = (ref + 1) * self.plant.period
            for when, name, level in self.plant.run_until(end):
                heapq.heappush(pending, (round(when * 1e12), name, level))
            end_ps = (ref + 1) * self.period_ps
            while pending and pending[0][0] < end_ps:
                when, name, level = heapq.heappop(pending)
                if when > now:
                    await Timer(when - now, unit="ps")
                    now = when
                self.inputs[name].value = level
                if name == "clk100" and level:
                    self.cycle += 1
            await Timer(end_ps - now, unit="ps")
            now = end_ps
            ref += 1

    def _check_waiters(self):
        for waiter in list(self.waiters):
            condition, deadline, event, result = waiter
            if condition(self.values) or self.cycle >= deadline:
                if condition(self.values):
                    result.append(self.cycle)
                event.set()
                self.waiters.remove(waiter)

    async def until(self, condition, cycles):
        """Clock cycle at which condition holds, or None after cycles."""
        event = Event()
        result = []
        self.waiters.append((condition, self.cycle + cycles, event, result))
        await event.wait()
        return result[0] if result else None

    async def cycles(self, count):
        return await self.until(lambda values: False, count)

    async def reset(self, hold=4):
        self.dut.rst_n.value = 0
        await self.cycles(hold)
        self.dut.rst_n.value = 1
        return self.cycle

    def changes(self, name, since=0):
        return [(cycle, value) for cycle, changed, value in self.history if changed == name and cycle >= since]

    def rises(self, name, since=0):
        return [cycle for cycle, value in self.changes(name, since) if value == 1]

    def falls(self, name, since=0):
        return [cycle for cycle, value in self.changes(name, since) if value == 0]

    def states_since(self, since):
        return [value for cycle, name, value in self.history if name == "state" and cycle >= since]

    def phase_error(self, edges=8):
        """Largest phase error (s) over the plant's last fb edges."""
        recent = self.plant.edges[-edges:]
        if len(recent) < edges:
            return None
        return max(abs(error) for _, error in recent)

    # APB

    async def _apb(self, address, data, write):
        dut = self.dut
        await self.cycles(1)
        dut.psel.value = 1
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data if write else 0
        await self.cycles(1)
        dut.penable.value = 1

        # take the read data before the edge that ends the access, as the bus master does
        await Timer(1, unit="ns")
        value = int(dut.prdata.value)
        await self.cycles(1)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value

    async def write(self, address, data):
        await self._apb(address, data, True)

    async def read_register(self, address):
        return await self._apb(address, 0, False)

    # sequences

    async def cold_start(self, n=25, bound=30000):
        """Reset, set N during BIAS, and wait for lock; returns the cycle of lock and its time from release."""
        await self.reset()
        release = self.cycle
        if n == 26:
            await self.until(lambda values: values["state"] == state_code("BIAS"), 20)
            await self.write(0x00, 0x03)
        locked = await self.until(lambda values: values["lock"] == 1, bound)
        return release, locked


def expected_calibration(params, n):
    """Band and icp codes that the search and the gain count may reach, from the model's band table.

    A window count is a whole number, so the count difference of GAIN can be one off the model's, and
    every icp that such a difference gives is allowed.
    """
    target = n * params["fref_hz"]
    mid = params["vmid_v"]
    fast = [band for band in range(model.BANDS) if model.band_frequency(params, band, mid) > target]
    if not fast or fast[-1] == model.BANDS - 1:
        return None
    slow = fast[-1]
    bands = (slow, slow + 1)
    errors = [abs(model.band_frequency(params, band, mid) - target) for band in bands]
    band = bands[0] if errors[0] <= errors[1] else bands[1]

    # fb100 counts over a window at each end of vint's range
    window = GAIN_WINDOW * CYCLE_NS * 1e-9
    span = (model.band_frequency(params, band, params["vhi_v"])
            - model.band_frequency(params, band, params["vlo_v"]))
    difference = span * window / (2 * n)
    icp = set()
    for count in (difference - 1, difference, difference + 1):
        icp.add(min(range(model.CODES), key=lambda code: abs(count * (10 + code) - GAIN_TARGET)))

    # a band within one count of the nearer one may win the last compare
    count_step = 2 * n / (NEAR_WINDOW * CYCLE_NS * 1e-9)
    allowed = {candidate for candidate, error in zip(bands, errors) if error <= min(errors) + count_step}
    return {"band": band, "bands": allowed, "icp": icp, "difference": difference}


def write_result(path, result):
    Path(path).write_text(json.dumps(result, indent=1) + "\n")
