"""The model bench's cold start: kintrak_ctrl from reset against the sampled loop with the parameters
that the bench measured at its corner (KINTRAK_PARAMS), and the ripple's phase wander on FB
(KINTRAK_WANDER_PS). It writes the lock time, the band and the pump code to figures.json."""

import os

import cocotb

from cases import closed_loop, locked, record, status
from model.params import load_params

LIMIT_US = 40.0              # twice the specification's lock time, so a slow lock still reads


@cocotb.test()
async def cold_start_measured(dut):
    params = load_params(os.environ["KINTRAK_PARAMS"])
    bench = await closed_loop(dut, params=params, wander_ps=float(os.environ.get("KINTRAK_WANDER_PS", "0")))
    lock_us = await locked(bench, limit_us=LIMIT_US)
    out = bench.outputs()
    record("lock_us", -1.0 if lock_us is None else lock_us)
    record("band", out["b"])
    record("code", out["icp"])
    flags = await status(bench)
    record("err", flags["err"])
    assert lock_us is not None, f"no lock within {LIMIT_US} us"
    history = await bench.during(200)
    assert all(cycle["lock"] for cycle in history), "lock fell within 200 REF cycles of rising"
