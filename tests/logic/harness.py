"""cocotb harness of kintrak_ctrl: REF, the bus, and FB and PHERR from a sampled loop one REF cycle at a time."""

import heapq

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

REF_PS = 10_000


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.loop = None
        self.controls_type = None
        self.fb_stuck = None             # None: FB from the loop; 0 or 1: FB held there
        self.history = []                # one dict of the outputs a REF cycle
        self.cycles = []                 # the loop's cycle records
        self._events = []
        self._pherr_next = 0
        self._clock = None
        self._driver = None

    # Start-up and reset
    async def start(self, cycles_in_reset=20):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.pherr.value = 0
        dut.bus_we.value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0
        self._clock = cocotb.start_soon(Clock(dut.ref_clk, REF_PS, unit="ps").start())
        self._driver = cocotb.start_soon(self._drive())
        await self.cycles_of(cycles_in_reset)
        await self.release()

    async def release(self):
        await Timer(1000, unit="ps")
        self.dut.rst_n.value = 1

    async def reset(self, cycles_in_reset=5):
        """Assert reset at once, away from REF's edges, and release it after a number of cycles."""
        await Timer(2500, unit="ps")
        self.dut.rst_n.value = 0
        await self.cycles_of(cycles_in_reset)
        await self.release()

    async def cycles_of(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    # Bus
    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await Timer(1000, unit="ps")
        dut.bus_we.value = 1
        dut.bus_addr.value = address
        dut.bus_wdata.value = data
        await RisingEdge(dut.ref_clk)
        await Timer(1000, unit="ps")
        dut.bus_we.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await Timer(1000, unit="ps")
        dut.bus_addr.value = address
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        return int(dut.bus_rdata.value)

    # The loop
    def attach(self, loop, controls_type):
        self.loop = loop
        self.controls_type = controls_type
        self._events = []

    def outputs(self):
        dut = self.dut
        return {
            "b": int(dut.b.value), "sb": int(dut.sb.value), "nsel": int(dut.nsel.value),
            "preset": int(dut.preset.value), "psel": int(dut.psel.value), "icp": int(dut.icp.value),
            "pump_en": int(dut.pump_en.value), "th_en": int(dut.th_en.value),
            "lock": int(dut.lock.value), "lol": int(dut.lol.value), "err": int(dut.err.value),
            "rst_n": int(dut.rst_n.value),
        }

    async def _drive(self):
        """Each REF cycle: read the outputs the edge registered, step the loop, schedule FB's edges in
        this cycle, and show PHERR of the last cycle as the detector's retiming flop would."""
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            start = cocotb.utils.get_sim_time("ps")
            state = self.outputs()
            self.history.append(state)
            record = None
            if self.loop is not None and state["rst_n"]:
                record = self.loop.cycle(self.controls_type(
                    band=state["b"], preset=bool(state["preset"]), psel=state["psel"],
                    icp=state["icp"], pump_en=bool(state["pump_en"]), nsel=state["nsel"]))
            self.cycles.append(record)
            await Timer(1, unit="ps")

            dut.pherr.value = self._pherr_next
            self._pherr_next = int(bool(record.pherr)) if record is not None else 0

            if self.fb_stuck is not None:
                self._events = []
                dut.fb.value = self.fb_stuck
            elif record is not None:
                period = (state["nsel"] + 4) / record.f_ck if record.f_ck > 0 else 0
                for edge in record.fb_edges:
                    rise = start + max(1, round(edge * 1e12))
                    heapq.heappush(self._events, (rise, 1))
                    if period > 0:
                        heapq.heappush(self._events, (rise + max(1, round(period * 0.5e12)), 0))

            # Edges of this cycle; the rest wait for the next one
            end = start + REF_PS
            while self._events and self._events[0][0] < end:
                when, level = heapq.heappop(self._events)
                now = cocotb.utils.get_sim_time("ps")
                if when > now:
                    await Timer(when - now, unit="ps")
                dut.fb.value = level
