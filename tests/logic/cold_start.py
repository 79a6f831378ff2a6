import json
import os

import cocotb

from dryss.parameters import Parameters
from harness import Bench, hold, lock


@cocotb.test()
async def cold_start(dut):
    """Cold start with the parameters and N given by the environment; writes the lock time."""
    parameters = Parameters.load(os.environ["DRYSS_COLD_START_PARAMETERS"])
    n_value = int(os.environ["DRYSS_COLD_START_N"])
    bench = Bench(dut, parameters)
    lock_time = await lock(bench, n_value)
    await hold(bench)
    with open(os.environ["DRYSS_COLD_START_RESULT"], "w") as result:
        json.dump({"lock_time_us": lock_time, "band": bench.outputs.band, "m": bench.outputs.m,
                   "trim": bench.outputs.trim, "status": repr(bench.status)}, result)
