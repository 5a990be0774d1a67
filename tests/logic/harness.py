"""Analog side and register port for the logic testbench."""

import collections
import os
import sys

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from bringup.bringup import REG_STATUS, Bringup  # noqa: E402
from model.edge_model import EdgeLoop, divider_ratio, in_window  # noqa: E402
from model.parameters import ModelParameters  # noqa: E402

PERIOD_PS = 20_000
HALF_PS = PERIOD_PS // 2
PS = 1e-12
# Outputs are read 1 ps after the rising edge that registers them
SAMPLE_DELAY_PS = 1
DEFAULT_PARAMETERS = os.path.join(ROOT, "tests", "cases", "model_tt.json")
OUTPUTS = ("pd", "vco_en", "pfd_rst", "cp_en", "preset_en", "preset_sel", "band", "icp", "p", "ext",
           "dcc_en", "dacp", "dacn", "quad_en", "quad_pd", "quad_sense_en", "locked")
WINDOW_PS = 32 * PERIOD_PS
# The clk fall that opens and closes a count window, which no synthetic fb edge may share
WINDOW_EDGE_PS = HALF_PS


def say(text):
    cocotb.log.info(text)


def load_parameters():
    return ModelParameters.load(os.environ.get("ERMDUTYSYNTH_MODEL", DEFAULT_PARAMETERS))


def cycle_of(time_ps):
    """Index of the reference cycle that a time falls in."""
    return time_ps // PERIOD_PS


class CountOscillator:
    """fb with an exact count per window, in place of the edge model.

    With the loop open, counts(band, tap) gives the count of a 32-cycle window at
    divide-by-8 (tap 0, 1, 2 for vlo, vmid, vhi), so fb is periodic with 640 ns over
    that count. Once pfd_rst falls, fb follows the reference: closed(ref_time_ps)
    gives the offsets of the fb edges of that reference cycle, one edge at 0 ps by default.
    """

    def __init__(self, counts, closed=None):
        self.counts = counts
        self.closed = closed if closed is not None else (lambda ref_time: (0,))
        self.key = None
        self.segments = []
        self.pending = None
        self.base = 0
        self.index = 0
        self.period = None
        self.reference = 0
        self.offsets = ()

    def update(self, values, now):
        running = bool(values["vco_en"]) and not values["pd"]
        closed = running and not values["pfd_rst"]
        tap = values["preset_sel"] if values["preset_en"] else 1
        ratio = divider_ratio(values["p"], values["ext"])
        key = (running, closed, values["band"], tap, ratio)
        if key == self.key:
            return
        self.key = key
        self.segments.append((now, running, closed, values["band"], tap, ratio))

        # Restart the edges from now with the new period or schedule
        self.pending = None
        if not running:
            self.period = None
        elif closed:
            self.period = PERIOD_PS
            self.reference = (now // PERIOD_PS + 1) * PERIOD_PS
            self.offsets = tuple(sorted(self.closed(self.reference)))
        else:
            count = self.counts(values["band"], tap)
            if not 1 <= count <= 1000:
                raise AssertionError(f"count table gives {count} for band {values['band']}, tap {tap}")
            self.period = WINDOW_PS / count * ratio / 8
            self.base = now
            self.index = 1

    def next_edge(self):
        if self.period is None:
            return None
        if self.pending is None:
            if self.key[1]:
                while not self.offsets:
                    self.reference += PERIOD_PS
                    self.offsets = tuple(sorted(self.closed(self.reference)))
                edge = self.reference + self.offsets[0]
            else:
                edge = self.base + round(self.index * self.period)
            # Keep every edge off the window's clk fall so that the count is exact
            if edge % PERIOD_PS == WINDOW_EDGE_PS:
                edge += 1
            self.pending = edge
        return self.pending

    def consume(self):
        self.pending = None
        if self.key[1]:
            self.offsets = self.offsets[1:]
        else:
            self.index += 1


class AnalogSide:
    """Drives clk, fb and inwin from the edge model and reads the logic outputs back."""

    def __init__(self, dut, parameters, start_phase=0.0, oscillator=None):
        self.dut = dut
        self.parameters = parameters
        self.now = round(get_sim_time("ps"))
        self.loop = EdgeLoop(parameters, band=0, code=0, ratio=8, vctrl=0.0, phase=start_phase,
                             time_s=self.now * PS)
        self.loop.oscillator_on = False
        self.loop.set_pfd_reset(True)
        self.loop.set_preset(1)
        self.window_ps = parameters.window_s / PS

        self.next_rise = (self.now // PERIOD_PS + 1) * PERIOD_PS
        self.next_fall = self.next_rise + HALF_PS
        self.next_sample = None
        self.fb_fall = None
        self.fb_high = False
        self.inwin_updates = collections.deque()
        self.fb_times = collections.deque(maxlen=64)
        self.stopped = None
        self.forced = None
        self.forced_index = 0
        self.force_at_close = None
        self.oscillator = oscillator

        self.outputs = {}
        self.trace = []
        self.status_trace = []
        self.locked = 0
        self.lock_times = []
        self.lock_errors = []
        self.task = None

    # Control

    def start(self):
        self.dut.clk.value = 0
        self.dut.fb.value = 0
        self.dut.inwin.value = 0
        self.task = cocotb.start_soon(self.run())

    def stop_reference(self, start_ps, length_ps):
        """Hold clk low, and give the PFD no reference edge, from start_ps for length_ps."""
        self.stopped = (start_ps, start_ps + length_ps)

    def force_fb_at_close(self, make_edges):
        """Force fb from the moment pfd_rst falls, with make_edges(now_ps) giving edge_time."""
        self.force_at_close = make_edges

    def force_fb(self, edge_time):
        """Take fb from edge_time(k), in ps, for k = 0, 1, ..., instead of the model."""
        self.forced = edge_time
        self.forced_index = 0
        while self.forced(self.forced_index) <= self.now:
            self.forced_index += 1

    def vctrl(self):
        return self.loop.vctrl

    def last_error(self):
        """fb minus ref of the last reference edge the PFD paired, in seconds."""
        return self.loop.pairs[-1][1] if self.loop.pairs else None

    # Outputs to model

    def read_outputs(self):
        dut = self.dut
        values = {}
        for name in OUTPUTS:
            handle = getattr(dut, name)
            if not handle.value.is_resolvable:
                raise AssertionError(f"{name} is {handle.value} at {self.now} ps")
            values[name] = int(handle.value)

        # Check the Q path's enables on every cycle
        if values["quad_pd"] != 1 - values["quad_en"]:
            raise AssertionError(f"quad_pd {values['quad_pd']} with quad_en {values['quad_en']} "
                                 f"at {self.now} ps")
        if values["quad_sense_en"] != (values["quad_en"] & values["locked"]):
            raise AssertionError(f"quad_sense_en {values['quad_sense_en']} with quad_en "
                                 f"{values['quad_en']} and locked {values['locked']} at {self.now} ps")
        return values

    def read_status(self):
        """Record STATUS while the port idles on it, and a gap while it reads elsewhere."""
        dut = self.dut
        reading = dut.addr.value.is_resolvable and int(dut.addr.value) == REG_STATUS
        value = int(dut.rdata.value) if reading and dut.rdata.value.is_resolvable else None
        if not self.status_trace or self.status_trace[-1][1] != value:
            self.status_trace.append((self.now, value))

    def status_change(self, mask, level, after_ps=0):
        """Clock edge of the first change of STATUS & mask to level after after_ps, or None."""
        last = None
        gap = False
        for time, value in self.status_trace:
            if value is None:
                gap = True
                continue
            now = bool(value & mask)
            if time > after_ps and last is not None and last != now and now == bool(level):
                if gap:
                    raise AssertionError(f"STATUS was not watched when it changed before {time} ps")
                return time - SAMPLE_DELAY_PS
            last = now
            gap = False
        return None

    def output_changes(self, name, after_ps=0):
        """Times (at the clock edge) and values of every change of one output after after_ps."""
        changes = []
        last = self.trace[0][1][name] if self.trace else None
        for time, values in self.trace:
            if values[name] != last and time > after_ps:
                changes.append((time - SAMPLE_DELAY_PS, values[name]))
            last = values[name]
        return changes

    def apply_outputs(self):
        values = self.read_outputs()
        self.read_status()
        if not self.trace or self.trace[-1][1] != values:
            self.trace.append((self.now, values))
        if self.oscillator is not None:
            self.oscillator.update(values, self.now)
        loop = self.loop
        loop.oscillator_on = bool(values["vco_en"]) and not values["pd"]
        loop.set_band(values["band"])
        loop.set_code(values["icp"])
        loop.set_ratio(divider_ratio(values["p"], values["ext"]))
        preset = values["preset_sel"]
        loop.set_preset((0 if preset == 0 else 1 if preset == 1 else 2) if values["preset_en"] else None)
        if bool(values["pfd_rst"]) != loop.pfd_reset:
            loop.set_pfd_reset(values["pfd_rst"])
            if not values["pfd_rst"] and self.force_at_close is not None:
                self.force_fb(self.force_at_close(self.now))
                self.force_at_close = None
        loop.pump_enabled = bool(values["cp_en"])

        if values["locked"] and not self.locked:
            self.lock_times.append(self.now)
            self.lock_errors.append(self.last_error())
        self.locked = values["locked"]
        self.outputs = values

    # Event loop

    def _reference_running(self, time):
        return self.stopped is None or not self.stopped[0] <= time < self.stopped[1]

    def _next_forced(self):
        return self.forced(self.forced_index)

    async def _advance(self, time):
        if time > self.now:
            await Timer(time - self.now, unit="ps")
            self.now = time

    def _rising_fb(self, time):
        self.fb_times.append(time)
        self.dut.fb.value = 1
        self.fb_high = True
        if self.oscillator is not None:
            period = self.oscillator.period or PERIOD_PS
        elif self.forced is not None:
            period = self.forced(self.forced_index) - time
        else:
            period = self.loop.ratio / max(self.loop.frequency(self.loop.vctrl), 1.0) / PS
        self.fb_fall = time + max(1, int(period * 0.4))

    async def run(self):
        while True:
            # Find the next clock, sample, fb fall or inwin event
            pending = [self.next_rise, self.next_fall]
            if self.next_sample is not None:
                pending.append(self.next_sample)
            if self.fb_fall is not None:
                pending.append(self.fb_fall)
            if self.inwin_updates:
                pending.append(self.inwin_updates[0][0])
            external = min(pending)

            # Take an fb edge first if one comes before it
            if self.oscillator is not None:
                edge = self.oscillator.next_edge()
                edge = edge if edge is not None and edge < external else None
            elif self.forced is not None:
                edge = self._next_forced()
                edge = edge if edge < external else None
            else:
                edge_s = self.loop.run_until(external * PS)
                edge = None if edge_s is None else max(round(edge_s / PS), self.now + 1)
            if edge is not None:
                # Drop fb first when the next edge comes before its planned fall
                if self.fb_high:
                    await self._advance(edge - 1)
                    self.dut.fb.value = 0
                    self.fb_high = False
                    self.fb_fall = None
                await self._advance(edge)
                if self.oscillator is not None:
                    self.oscillator.consume()
                elif self.forced is not None:
                    self.forced_index += 1
                self._rising_fb(edge)
                continue

            # Apply every event due now
            await self._advance(external)
            if external == self.fb_fall:
                self.dut.fb.value = 0
                self.fb_high = False
                self.fb_fall = None
            if self.inwin_updates and external == self.inwin_updates[0][0]:
                _, reference = self.inwin_updates.popleft()
                if reference is None:
                    value = False
                else:
                    value = not self.loop.pfd_reset and in_window(reference, self.fb_times,
                                                                  self.window_ps)
                self.dut.inwin.value = int(value)
            if external == self.next_sample:
                self.next_sample = None
                self.apply_outputs()
            if external == self.next_rise:
                self.next_rise += PERIOD_PS
                if self._reference_running(external):
                    self.dut.clk.value = 1
                    if self.forced is None and self.oscillator is None:
                        self.loop.reference_edge(external * PS)
                    self.next_sample = external + SAMPLE_DELAY_PS
                    self.inwin_updates.append((external + round(self.window_ps), external))
                else:
                    self.inwin_updates.append((external + round(self.window_ps), None))
            if external == self.next_fall:
                self.next_fall += PERIOD_PS
                self.dut.clk.value = 0


class RegisterPort:
    """Register reads and writes, each on one rising clk edge with sel high."""

    def __init__(self, dut):
        self.dut = dut
        self.writes = []
        self.write_times = []
        self.reads = 0
        dut.sel.value = 0
        dut.write.value = 0
        dut.addr.value = REG_STATUS
        dut.wdata.value = 0

    async def write(self, address, data, then_read=None):
        """Write a register; with then_read, read that address in the very next cycle."""
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.sel.value = 1
        dut.write.value = 1
        dut.addr.value = address
        dut.wdata.value = data & 0xFF
        await RisingEdge(dut.clk)
        self.writes.append((address, data & 0xFF))
        self.write_times.append(round(get_sim_time("ps")))
        await FallingEdge(dut.clk)
        dut.write.value = 0
        if then_read is None:
            dut.sel.value = 0
            dut.addr.value = REG_STATUS
            return None
        dut.addr.value = then_read
        return await self._sample(then_read)

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.sel.value = 1
        dut.write.value = 0
        dut.addr.value = address
        return await self._sample(address)

    async def _sample(self, address):
        """Read rdata for an address already on the port, then release the port."""
        dut = self.dut
        await ReadOnly()
        value = dut.rdata.value
        if not value.is_resolvable:
            raise AssertionError(f"register {address} reads {value}")
        await RisingEdge(dut.clk)
        self.reads += 1
        await FallingEdge(dut.clk)
        dut.sel.value = 0
        dut.addr.value = REG_STATUS
        return int(value)

    async def wait(self, cycles):
        await ClockCycles(self.dut.clk, cycles)


class BringupBridge:
    """The C++ bring-up calls, run in a thread whose bus accesses resume in simulated time."""

    def __init__(self, library, port):
        self.device = Bringup(library, cocotb.task.resume(port.read),
                              cocotb.task.resume(port.write), cocotb.task.resume(port.wait))

    async def call(self, name, *arguments):
        return await cocotb.task.bridge(getattr(self.device, name))(*arguments)


def bringup_library():
    path = os.environ.get("ERMDUTYSYNTH_BRINGUP_LIB")
    if not path or not os.path.exists(path):
        raise AssertionError(f"bring-up library not found ({path!r}); benches/logic.py builds it")
    return path


async def reset(dut, cycles=4):
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, cycles)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)


async def start_bench(dut, parameters, start_phase=0.0, previous=None, oscillator=None):
    """Start the analog side and the port, and reset the logic; previous is a bench to replace."""
    if previous is not None:
        previous.task.cancel()
    analog = AnalogSide(dut, parameters, start_phase, oscillator)
    port = RegisterPort(dut)
    dut.rst_n.value = 0
    analog.start()
    await reset(dut)
    return analog, port


async def wait_for_lock(analog, cycles):
    """Wait up to cycles reference cycles for the locked output; return the lock time in ps."""
    for _ in range(cycles):
        if analog.lock_times:
            return analog.lock_times[0] - SAMPLE_DELAY_PS
        await RisingEdge(analog.dut.clk)
    return analog.lock_times[0] - SAMPLE_DELAY_PS if analog.lock_times else None
