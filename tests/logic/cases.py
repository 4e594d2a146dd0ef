"""Self-checking cocotb cases of kintrak_ctrl, each closing the loop around the sampled loop model
where it needs one. Figures that the logic bench prints are written to figures.json."""

import json
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from harness import (ACQUIRE, AUTO_RELOCK, BAND_OVERRIDE, BAND_SEARCH, CAUSE, CTRL, CTRL_RESET, HALT, LOCKED,
                     NSEL, PSEL_HIGH, START, STATUS, T_REF, Bench, FixedRing, corner_params, loop_model,
                     nearest_mid_band, scaled)

LOCK_LIMIT_US = 20.0            # the specification's cold start with band search
START_PHASE_S = 2.5e-9          # FB's first edge from REF's: the loop starts with a phase error
SEARCH_CYCLES = 100 + 4 * 2 * 80 + 10
FIGURES = Path("figures.json")


def record(name, value):
    figures = json.loads(FIGURES.read_text()) if FIGURES.is_file() else {}
    figures[name] = round(value, 3) if isinstance(value, float) else value
    FIGURES.write_text(json.dumps(figures, indent=1))


async def closed_loop(dut, corner="tt", params=None, wander_ps=0.0):
    """A bench with the loop model of a corner attached, started from reset."""
    Loop, Controls = loop_model()
    bench = Bench(dut)
    bench.attach(Loop(params or corner_params(corner), wander_ps=wander_ps, start_phase_s=START_PHASE_S), Controls)
    await bench.start()
    return bench


async def search_result(bench, limit=SEARCH_CYCLES):
    """The band that the search hands to ACQUIRE, or None when it ends otherwise."""
    seen = await bench.until(lambda out: out["state"] in (ACQUIRE, HALT), limit)
    assert seen is not None, f"the search did not end within {limit} REF cycles"
    out = bench.outputs()
    return out["b"] if out["state"] == ACQUIRE else None


async def locked(bench, limit_us=30.0):
    """Wait for LOCK; the time it took in microseconds, or None."""
    cycles = await bench.until(lambda out: out["lock"] == 1, round(limit_us * 1e-6 / T_REF))
    return None if cycles is None else cycles * T_REF * 1e6


async def status(bench):
    value = await bench.read(STATUS)
    return {"lock": value & 1, "lol": value >> 1 & 1, "err": value >> 2 & 1, "band": value >> 3 & 3,
            "code": value >> 5 & 3, "searching": value >> 7 & 1}


async def clear_flags(bench):
    await bench.write(STATUS, 0x06)


def never(history, key):
    return all(out[key] == 0 for out in history)


# --- Registers -------------------------------------------------------------------------------------

@cocotb.test()
async def illegal_nsel_writes(dut):
    """NSEL of 5, 7 and 255 is rejected: the applied value reads back, err and CAUSE[0] are set."""
    bench = await closed_loop(dut)
    await bench.write(NSEL, 3)
    assert await bench.read(NSEL) == 3
    for value in (5, 7, 255):
        await clear_flags(bench)
        assert (await status(bench))["err"] == 0
        await bench.write(NSEL, value)
        assert await bench.read(NSEL) == 3, f"a write of {value} changed NSEL"
        assert bench.outputs()["nsel"] == 3
        assert (await status(bench))["err"] == 1, f"a write of {value} did not set err"
        assert await bench.read(CAUSE) & 0x0F == 0x01, f"a write of {value} set the wrong cause"


@cocotb.test()
async def nsel_illegal_locked(dut):
    """A rejected NSEL write in LOCKED sets err and leaves the loop locked."""
    bench = await closed_loop(dut)
    assert await locked(bench) is not None
    await bench.write(NSEL, 6)
    history = await bench.during(300)
    assert all(out["lock"] for out in history), "a rejected write dropped lock"
    assert (await status(bench))["err"] == 1
    assert await bench.read(NSEL) == 4


@cocotb.test()
async def ctrl_write_locked(dut):
    """CTRL writes that change only auto-relock or the preset level leave the loop locked."""
    bench = await closed_loop(dut)
    assert await locked(bench) is not None
    await bench.write(CTRL, CTRL_RESET & ~AUTO_RELOCK)
    await bench.write(CTRL, CTRL_RESET | PSEL_HIGH)
    await bench.write(CTRL, CTRL_RESET)
    history = await bench.during(300)
    assert all(out["lock"] for out in history), "a CTRL write of auto-relock or the preset level dropped lock"
    assert await bench.read(CTRL) == CTRL_RESET


@cocotb.test()
async def writes_in_start(dut):
    """CTRL and NSEL written in consecutive cycles during START are taken at once, and START ends
    in ACQUIRE in the override band, with no search."""
    bench = await closed_loop(dut)
    await bench.write_burst([(CTRL, CTRL_RESET | BAND_OVERRIDE | PSEL_HIGH), (NSEL, 4)])
    assert bench.outputs()["state"] == START
    assert await bench.read(CTRL) == CTRL_RESET | BAND_OVERRIDE | PSEL_HIGH
    assert await bench.read(NSEL) == 4
    history = await bench.during(150)
    assert all(out["state"] != BAND_SEARCH for out in history), "a search ran under band override"
    after = next(out for out in history if out["state"] != START)
    assert after["state"] == ACQUIRE and after["b"] == 2, f"START ended in state {after['state']}, band {after['b']}"
    assert await locked(bench) is not None


# --- Run-time writes of N (design review R5 and the second review's rule) ---------------------------

@cocotb.test()
async def nsel_write_locked(dut):
    """A write of N while LOCKED searches again, even of the same N, and the loop locks again; N = 4
    then locks at 400 MHz."""
    bench = await closed_loop(dut)
    assert await locked(bench) is not None
    for nsel in (4, 0):
        await bench.write(NSEL, nsel)
        assert await bench.until(lambda out: out["state"] == BAND_SEARCH, 5) is not None, \
            f"a write of NSEL = {nsel} in LOCKED did not search"
        assert await locked(bench) is not None, f"no lock after a write of NSEL = {nsel}"
        assert bench.outputs()["nsel"] == nsel


@cocotb.test()
async def nsel_write_searching(dut):
    """A write of N during the search starts the search again from band 0, and the loop locks."""
    bench = await closed_loop(dut)
    assert await bench.until(lambda out: out["state"] == BAND_SEARCH and out["b"] == 2, SEARCH_CYCLES) is not None
    await bench.write(NSEL, 4)
    assert await bench.until(lambda out: out["b"] == 0, 5) is not None, "the search did not start again"
    history = await bench.during(2 * 80)
    assert all(out["state"] == BAND_SEARCH for out in history)
    assert await locked(bench) is not None


@cocotb.test()
async def nsel_write_override(dut):
    """With band override a write of N enters ACQUIRE in the written band, without a search."""
    bench = await closed_loop(dut)
    assert await locked(bench) is not None
    await bench.write(CTRL, CTRL_RESET | BAND_OVERRIDE)
    assert await locked(bench) is not None
    await bench.write(NSEL, 4)
    history = await bench.during(40)
    assert all(out["state"] != BAND_SEARCH for out in history), "a write of N searched under band override"
    assert any(out["state"] == ACQUIRE for out in history), "a write of N did not restart ACQUIRE"
    assert all(out["b"] == 2 for out in history)
    assert await locked(bench) is not None


# --- FB absent (design review R2) -------------------------------------------------------------------

@cocotb.test()
async def fb_absent_locked(dut):
    """FB stops in LOCKED: the watchdog sets lol and CAUSE[3], the search finds no band, err is set and
    lock is never claimed again."""
    bench = await closed_loop(dut)
    assert await locked(bench) is not None
    bench.fb_stuck = 0
    assert await bench.until(lambda out: out["lock"] == 0, 5) is not None, "the watchdog did not fire"
    history = await bench.during(SEARCH_CYCLES + 200)
    assert never(history, "lock"), "lock was claimed with FB absent"
    assert history[-1]["state"] == HALT and history[-1]["err"] == 1 and history[-1]["lol"] == 1
    assert await bench.read(CAUSE) & 0x0F == 0x0A


@cocotb.test()
async def fb_absent_search(dut):
    """FB absent from reset: the search finds no band, err and CAUSE[1] are set, and the loop parks
    in HALT in the slowest band with the pump off."""
    bench = Bench(dut)
    bench.fb_stuck = 0
    await bench.start()
    history = await bench.during(SEARCH_CYCLES + 500)
    assert never(history, "lock") and never(history, "th_en")
    out = history[-1]
    assert (out["state"], out["err"], out["b"], out["preset"], out["pump_en"]) == (HALT, 1, 0, 1, 0), out
    assert await bench.read(CAUSE) & 0x0F == 0x02


@cocotb.test()
async def fb_dropout_locked(dut):
    """FB low for 3 REF cycles in LOCKED (design review of the logic, L5): lol is set either way; with
    auto-relock the loop searches again, without it ACQUIRE restarts in the same band."""
    for auto_relock in (1, 0):
        bench = await closed_loop(dut)
        if not auto_relock:
            await bench.write(CTRL, CTRL_RESET & ~AUTO_RELOCK)
        assert await locked(bench) is not None
        band = bench.outputs()["b"]
        await Timer(1, unit="ps")
        bench.fb_stuck = 0
        await bench.cycles_of(3)
        bench.fb_stuck = None
        history = await bench.during(200)
        assert history[-1]["lol"] == 1, f"auto-relock {auto_relock}: lol not set"
        searched = any(out["state"] == BAND_SEARCH for out in history)
        assert searched == bool(auto_relock), f"auto-relock {auto_relock}: searched {searched}"
        if not auto_relock:
            assert all(out["b"] == band for out in history), "the band changed without auto-relock"
        assert await locked(bench) is not None, f"auto-relock {auto_relock}: no lock after the dropout"
        assert await bench.read(CAUSE) & 0x08


# --- Reset and timeouts ------------------------------------------------------------------------------

RESET_LEVELS = {"b": 2, "sb": 2, "nsel": 4, "preset": 1, "psel": 0, "icp": 1, "pump_en": 0, "th_en": 0,
                "lock": 0, "lol": 0, "err": 0}


@cocotb.test()
async def reset_mid_search(dut):
    """Reset in the middle of a search puts every output at its reset level before the next REF edge,
    and after release the loop starts again and locks."""
    bench = await closed_loop(dut)
    assert await bench.until(lambda out: out["state"] == BAND_SEARCH and out["b"] == 1 and out["psel"] == 1,
                             SEARCH_CYCLES) is not None
    await Timer(3000, unit="ps")
    dut.rst_n.value = 0
    await Timer(1000, unit="ps")
    out = bench.outputs()
    levels = {name: out[name] for name in RESET_LEVELS}
    assert levels == RESET_LEVELS, f"outputs in reset {levels}"
    assert int(dut.bus_rdata.value) == 0
    await bench.cycles_of(3)
    await bench.release()
    assert await locked(bench) is not None


@cocotb.test()
async def acquire_timeout_override(dut):
    """Under band override in a band that cannot reach 800 MHz, the first ACQUIRE timeout sets err and
    CAUSE[2], and lock is never claimed."""
    bench = await closed_loop(dut)
    await bench.write(CTRL, (CTRL_RESET & ~0x03) | BAND_OVERRIDE)
    history = await bench.during(100 + 500 + 50)
    assert never(history, "lock")
    assert history[-1]["state"] == HALT and history[-1]["err"] == 1
    assert await bench.read(CAUSE) & 0x0F == 0x04


@cocotb.test()
async def acquire_timeout_twice(dut):
    """With PHERR stuck high no lock can be declared: the first ACQUIRE timeout searches again, the
    second sets err and CAUSE[2]."""
    bench = await closed_loop(dut)
    bench.pherr_force = True
    history = await bench.during(2 * (SEARCH_CYCLES + 500) + 100)
    assert never(history, "lock")
    entries = sum(1 for before, after in zip(history, history[1:])
                  if after["state"] == BAND_SEARCH and before["state"] != BAND_SEARCH)
    assert entries == 2, f"{entries} searches, not 2"
    assert history[-1]["state"] == HALT and history[-1]["err"] == 1
    assert await bench.read(CAUSE) & 0x0F == 0x04


# --- Band search --------------------------------------------------------------------------------------

async def search_at(dut, corner, nsel):
    params = corner_params(corner)
    bench = await closed_loop(dut, params=params)
    await bench.write(NSEL, nsel)
    chosen = await search_result(bench)
    expected = nearest_mid_band(params, (nsel + 4) * 100e6)
    dut._log.info("%s, N = %d: search chose band %s, the nearest-mid band is %s", corner, nsel + 4, chosen, expected)
    return chosen, expected


@cocotb.test()
async def search_corner_presets(dut):
    """At N = 8 the search picks the band whose 800 MHz point lies nearest mid-window, at tt, ss, ff
    and ss_cold (the presets sit at different places in the window at each)."""
    misses = []
    for corner in ("tt", "ss", "ff", "ss_cold"):
        chosen, expected = await search_at(dut, corner, 4)
        if chosen != expected:
            misses.append(f"{corner}: band {chosen}, not {expected}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def search_ss_cold_n4(dut):
    """At ss_cold with N = 4 the search's rule, with the presets' middle for mid-window, is known to
    pick a band other than the nearest-mid one (design review of the logic, L2)."""
    chosen, expected = await search_at(dut, "ss_cold", 0)
    assert chosen == expected, f"band {chosen}, not {expected}"


@cocotb.test()
async def search_ff_n8(dut):
    chosen, _ = await search_at(dut, "ff", 4)
    assert chosen == 1, f"band {chosen}, not 1"


@cocotb.test()
async def search_ff_n4(dut):
    chosen, _ = await search_at(dut, "ff", 0)
    assert chosen == 0, f"band {chosen}, not 0"


@cocotb.test()
async def search_dead_band(dut):
    """A stopped band (no FB) and a folded one (c_lo 66, c_hi 70, so x = -1/2) are rejected; of the
    two working bands the one nearer x = 1/2 wins, whatever their order."""
    _, Controls = loop_model()
    mhz = 800e6 / 64
    working = {"near": (72 * mhz, 54 * mhz), "far": (102 * mhz, 77 * mhz)}    # x = 0.44 and 1.52
    for order in (("near", "far"), ("far", "near")):
        bench = Bench(dut)
        ring = FixedRing([(0.0, 0.0), (66 * mhz, 70 * mhz), working[order[0]], working[order[1]]])
        bench.attach(ring, Controls)
        await bench.start()
        chosen = await search_result(bench)
        expected = 2 + order.index("near")
        assert chosen == expected, f"order {order}: band {chosen}, not {expected}"
        assert bench.outputs()["icp"] == 1, "d = 18 did not give pump code 01"


@cocotb.test()
async def pump_code_corners(dut):
    """At N = 8 the pump code that the search picks puts the model's loop bandwidth in the chosen band
    within the specification's 3 to 5 MHz, at tt, ss, ff and ss_cold."""
    from model.transfer import bandwidth_hz
    misses = []
    for corner in ("tt", "ss", "ff", "ss_cold"):
        params = corner_params(corner)
        bench = await closed_loop(dut, params=params)
        band = await search_result(bench)
        code = bench.outputs()["icp"]
        bandwidth = bandwidth_hz(params, band, code) / 1e6
        record(f"bandwidth_mhz_{corner}", bandwidth)
        dut._log.info("%s: band %d, pump code %d, bandwidth %.2f MHz", corner, band, code, bandwidth)
        if not 3.0 <= bandwidth <= 5.0:
            misses.append(f"{corner}: {bandwidth:.2f} MHz with code {code}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def calibration_impossible(dut):
    """No band reaches 800 MHz (the tt tables scaled by one half): the search sets err and CAUSE[1],
    the loop parks in HALT, and lock is never claimed."""
    params = scaled(corner_params("tt"), 0.5)
    assert nearest_mid_band(params, 800e6) is None
    bench = await closed_loop(dut, params=params)
    history = await bench.during(SEARCH_CYCLES + 500)
    assert never(history, "lock") and never(history, "th_en")
    out = history[-1]
    assert (out["state"], out["err"], out["b"], out["preset"], out["pump_en"]) == (HALT, 1, 0, 1, 0), out
    assert await bench.read(CAUSE) & 0x0F == 0x02


# --- Cold start and lock against the loop model ---------------------------------------------------------

async def cold_start(dut, corner):
    params = corner_params(corner)
    bench = await closed_loop(dut, params=params)
    lock_us = await locked(bench)
    expected = nearest_mid_band(params, 800e6)
    out = bench.outputs()
    record(f"lock_us_{corner}", lock_us)
    dut._log.info("%s: lock after %s us in band %d (nearest-mid band %s), pump code %d", corner, lock_us,
                  out["b"], expected, out["icp"])
    assert lock_us is not None, "no lock"
    assert out["b"] == expected, f"locked in band {out['b']}, not {expected}"
    assert lock_us <= LOCK_LIMIT_US, f"lock after {lock_us:.2f} us"
    history = await bench.during(200)
    assert all(out["lock"] for out in history), "lock fell"
    assert history[-1]["sb"] == history[-1]["b"] and history[-1]["th_en"] == 1


@cocotb.test()
async def cold_start_tt(dut):
    await cold_start(dut, "tt")


@cocotb.test()
async def cold_start_ss(dut):
    await cold_start(dut, "ss")


@cocotb.test()
async def cold_start_ff(dut):
    await cold_start(dut, "ff")


@cocotb.test()
async def cold_start_ss_cold(dut):
    await cold_start(dut, "ss_cold")


@cocotb.test()
async def lock_under_wander(dut):
    """Lock rises and holds under the 20 MHz ripple's phase wander on FB, +-60 ps (design review R3:
    k up to 0.75 in a band at ss_cold gives about +-60 ps)."""
    bench = await closed_loop(dut, wander_ps=60.0)
    assert await locked(bench) is not None, "no lock under wander"
    history = await bench.during(500)
    assert all(out["lock"] for out in history), "lock fell under wander"
    assert history[-1]["lol"] == 0


@cocotb.test()
async def relock_sb_held(dut):
    """Loss of lock and re-lock (design review R8): 4 flagged cycles set lol, the search runs with th_en
    low and SB held at the band it took when th_en rose, and SB follows B again when th_en rises."""
    bench = await closed_loop(dut)
    errors = 0
    if await locked(bench) is None:
        record("relock_errors", 1)
        assert False, "no first lock"
    await bench.cycles_of(5)
    held = bench.outputs()["sb"]
    await Timer(1, unit="ps")
    bench.pherr_force = True
    await bench.cycles_of(5)
    bench.pherr_force = False
    history = await bench.during(SEARCH_CYCLES + 900)

    searched = any(out["state"] == BAND_SEARCH for out in history)
    relocked = [index for index, out in enumerate(history) if out["lock"]]
    errors += not searched
    errors += not relocked
    errors += history[-1]["lol"] != 1
    end = relocked[0] if relocked else len(history)
    for before, after in zip(history[:end], history[1:end]):
        errors += after["sb"] != held
        errors += after["th_en"] != 0
    for before, after in zip(history, history[1:]):
        if after["sb"] != before["sb"] and not (after["th_en"] and after["sb"] == after["b"]):
            errors += 1
    if relocked:
        errors += history[-1]["sb"] != history[-1]["b"] or history[-1]["th_en"] != 1
    record("relock_errors", errors)
    assert searched and relocked, f"searched {searched}, relocked {bool(relocked)}"
    assert errors == 0, f"{errors} cycles or checks with SB or th_en wrong"
