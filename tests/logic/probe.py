"""Cold start of CTRL for the model bench"""

import os

import cocotb

from harness import Loop, write_result
from nitka import model

COLD_START = 25000


@cocotb.test(timeout_time=400, timeout_unit="us")
async def cold_start_probe(dut):
    params = model.load_params(os.environ["LOGIC_PROBE_PARAMS"], "plant")
    n = int(os.environ["LOGIC_PROBE_N"])
    if n not in model.N_VALUES:
        raise model.ModelError(f"N {n} is neither 25 nor 26")
    loop = Loop(dut, params)
    loop.start()
    release, locked = await loop.cold_start(n, COLD_START)
    result = {"locked": locked is not None, "n": n}
    if locked is not None:
        result.update(coldstart_us=(locked - release) * 10e-3, band=loop.values["band"],
                      icp=loop.values["icp"], vint_v=loop.plant.vint, error_ps=loop.phase_error() * 1e12)
    write_result(os.environ["LOGIC_PROBE_OUT"], result)
    assert locked is not None, f"no lock within {COLD_START} cycles of reset release"
