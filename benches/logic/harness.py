"""cocotb harness that closes the RTL around the edge model, one reference period at a time."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

LAUNCH_PS = 1000
# the top level's clk_ref starts this long after en rises: the bias block's enable takes up to
# 83 ns over the corners and crossings, and the receiver and its converter follow
BIAS_START_PS = 100000
OUTPUTS = ("ring", "band", "preset", "pfd_rst", "lock", "loss_of_lock", "cal_fail")
INPUTS = ("cfg_addr", "cfg_write", "cfg_wdata", "ph2", "ph4", "ph6", "lead", "near", "vctl_low",
          "vctl_high", "clk_ref", "clk_line")


class HarnessError(RuntimeError):
    pass


class Loop:
    def __init__(self, dut, model, fref_hz, cfg_hz=100e6):
        if not fref_hz > 0 or not cfg_hz > 0:
            raise HarnessError("clock rates must be positive")
        self.dut = dut
        self.model = model
        self.fref_hz = fref_hz
        self.period_ps = 1e12 / fref_hz
        self.cfg_period_ps = round(1e12 / cfg_hz)
        self.history = []
        self.overrides = {}
        self.stopped = False
        self.started = False
        self.cycle = 0
        self.hop_cycle = None
        self._hop_hz = None
        self._origin = 0
        self._edge = 0
        self._driver = None
        self._clock = None
        self._bias_on_ps = None

    # start-up

    async def start(self, reset_ns=50):
        dut = self.dut
        for name in INPUTS:
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        self._clock = Clock(dut.cfg_clk, self.cfg_period_ps, unit="ps")
        self._clock.start()
        self._origin = get_sim_time("ps") + 1000
        self._driver = cocotb.start_soon(self._drive())
        await Timer(reset_ns, "ns")
        dut.rst_n.value = 1
        self.started = True
        # the register block leaves reset two register clock cycles after rst_n, and its status
        # synchronisers fill in two more
        for _ in range(8):
            await RisingEdge(dut.cfg_clk)

    def close(self):
        """Stop the reference driver and the register clock, so that another Loop can take the DUT."""
        if self._driver is not None:
            self._driver.cancel()
            self._driver = None
        if self._clock is not None:
            self._clock.stop()
            self._clock = None

    def stop_reference(self):
        self.stopped = True

    def bias_off(self, now_ps):
        """True while the logic holds bias_en low, when the top level's receiver has no tail current
        and clk_ref, clk_line and the phases stop, and for BIAS_START_PS after it rises."""
        value = self.dut.bias_en.value
        if not value.is_resolvable or int(value) == 0:
            self._bias_on_ps = None
            return True
        if self._bias_on_ps is None:
            self._bias_on_ps = now_ps
        return now_ps - self._bias_on_ps < BIAS_START_PS

    def restart_reference(self):
        self.stopped = False

    def hop(self, fref_hz):
        """Move the reference and the model to fref_hz from the next rising reference edge."""
        if not fref_hz > 0:
            raise HarnessError("clock rates must be positive")
        self._hop_hz = fref_hz

    async def cycles(self, count):
        if count > 0:
            await Timer(round(count * self.period_ps), "ps")

    # register port

    async def write(self, address, value):
        """One register write, launched just after a rising edge of cfg_clk as by a master on that clock."""
        dut = self.dut
        await RisingEdge(dut.cfg_clk)
        await Timer(LAUNCH_PS, "ps")
        dut.cfg_addr.value = address
        dut.cfg_wdata.value = value & 0xFFFF
        dut.cfg_write.value = 1
        await RisingEdge(dut.cfg_clk)
        await Timer(LAUNCH_PS, "ps")
        dut.cfg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.cfg_clk)
        await Timer(LAUNCH_PS, "ps")
        dut.cfg_addr.value = address
        await RisingEdge(dut.cfg_clk)
        await ReadOnly()
        value = dut.cfg_rdata.value
        if not value.is_resolvable:
            raise HarnessError(f"register {address} reads {value}")
        return int(value)

    # reference periods

    def _edge_time(self, index):
        return self._origin + round(index * self.period_ps)

    def _rebase(self):
        # the next edge is edge 0 of the new period
        self._origin = self._edge_time(self._edge)
        self._edge = 0
        self.fref_hz = self._hop_hz
        self.period_ps = 1e12 / self._hop_hz
        self.model.period_s = 1.0 / self._hop_hz
        self.hop_cycle = self.cycle
        self._hop_hz = None

    def _levels(self):
        levels = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            levels[name] = int(value) if value.is_resolvable else None
        return levels

    async def _drive(self):
        dut = self.dut
        while True:
            if self._hop_hz is not None:
                self._rebase()
            start = self._edge_time(self._edge)
            stop = self._edge_time(self._edge + 1)
            now = get_sim_time("ps")
            if start > now:
                await Timer(start - now, "ps")
            self._edge += 1
            if self.bias_off(start) or self.stopped:
                continue

            dut.clk_ref.value = 1
            await Timer(1, "ps")
            levels = self._levels()
            if any(levels[name] is None for name in ("ring", "band", "preset", "pfd_rst")):
                raise HarnessError(f"unknown logic output at cycle {self.cycle}: {levels}")
            result = self.model.period(levels["ring"], levels["band"], levels["preset"], levels["pfd_rst"])

            events = [(start + round(self.period_ps / 2), 0, ("clk_ref", 0))]
            last = start + 1
            for (offset, level), (_, ph2, ph4, ph6) in zip(result.clk_line, result.phases):
                moment = min(max(start + round(offset * 1e12), start + 2), stop - 1)
                events.append((max(moment - 1, last), 1, ("phases", ph2, ph4, ph6)))
                events.append((moment, 2, ("clk_line", level)))
                last = moment
            detector = min(max(start + round(result.detector_offset_s * 1e12), start + 1), stop - 1)
            events.append((detector, 3, ("detector", result.lead, result.near)))
            events.append((stop - 1, 4, ("window", result.vctl_low, result.vctl_high)))
            events.sort(key=lambda item: (item[0], item[1]))

            for moment, _, action in events:
                now = get_sim_time("ps")
                if moment > now:
                    await Timer(moment - now, "ps")
                self._apply(action)

            self.history.append({
                "cycle": self.cycle, "time_ps": start,
                **levels,
                "error_s": result.error_s, "vctl": result.vctl, "near": result.near, "lead": result.lead,
                "vctl_low": result.vctl_low, "vctl_high": result.vctl_high,
                "line_delay_s": result.line_delay_s,
            })
            self.cycle += 1

    def _apply(self, action):
        dut = self.dut
        kind = action[0]
        if kind == "clk_ref":
            dut.clk_ref.value = action[1]
        elif kind == "clk_line":
            dut.clk_line.value = action[1]
        elif kind == "phases":
            dut.ph2.value, dut.ph4.value, dut.ph6.value = (int(level) for level in action[1:])
        elif kind == "detector":
            dut.lead.value = int(self.overrides.get("lead", action[1]))
            dut.near.value = int(self.overrides.get("near", action[2]))
        elif kind == "window":
            dut.vctl_low.value = int(self.overrides.get("vctl_low", action[1]))
            dut.vctl_high.value = int(self.overrides.get("vctl_high", action[2]))

