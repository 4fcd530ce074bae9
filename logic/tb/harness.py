"""Closed loop of the logic around the plant"""

import heapq

import numpy as np

from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from model.plant import SEQUENCES, Plant

FEMTO = 1e15
STATUS = 3
LOCK_BIT = 4
STATUS_BITS = ("bias_ok", "band_done", "cal_done", "cal_fail", "lock", "lost")

# Delays of the analog outputs that the logic samples, after the reference edge or the ring edge
CLOCK_DELAY_S = 30e-12
COUNTER_DELAY_S = 40e-12
WRAP_DELAY_S = 20e-12
FLAG_DELAY_S = 150e-12
COUNTER_EVENTS = ("state", "jump", "wrap")


def femto(seconds):
    return int(round(seconds * FEMTO))


def clock_moment(rise_fs, events):
    """The ref_clk edge in fs, moved ahead of any counter transition that lands on it.

    Both would be written in one simulator step, where the flops take the old state, while the count
    checked against them would take the new one.
    """
    while any(event[0] == rise_fs and event[2] in COUNTER_EVENTS for event in events):
        rise_fs -= 1
    return rise_fs


class Loop:
    """The logic in Icarus and the plant in Python, advanced one reference cycle at a time.

    The plant runs each cycle with the controls that the logic drives at the cycle's reference edge.
    Its ring edges become the Gray counter's transitions on g, with wrap two gates behind g3 as the
    counter's decode puts it, and its window flags the detector's outputs. The loop also keeps the true edge count at every ref_clk edge, so that each
    cycle's count inside the logic can be checked.
    """

    def __init__(self, dut, params, seed=1, ring_phase=0.0, clock_delay_s=CLOCK_DELAY_S,
                 counter_delay_s=COUNTER_DELAY_S, clock_jitter_s=0.0, stuck_flags=None):
        self.dut = dut
        self.params = params
        self.plant = Plant(params, seed=seed, ring_phase=ring_phase)
        self.clock_delay_s = clock_delay_s
        self.counter_delay_s = counter_delay_s
        self.clock_jitter_s = clock_jitter_s
        self.stuck_flags = stuck_flags
        self.jitter = np.random.default_rng(seed + 1000)
        self.period_s = 1.0 / params.f_ref
        self.start_s = 0.0
        self.now = 0
        self.events = []
        self.order = 0
        self.cycle = 0
        self.state = self.plant.gray
        self.scheduled = self.state
        self.transitions = 0
        self.sampled = []
        self.writes = []
        self.reset_cycle = None
        self.count_errors = []
        self.count_checks = 0
        self.records = []

    async def begin(self, reset_cycles=3):
        """Drive every input, then hold the logic in reset for a few reference cycles."""
        dut = self.dut
        self.now = int(get_sim_time("step"))
        dut.ref_clk.value = 0
        dut.g.value = self.state
        dut.wrap.value = int(self.state == 0b1000)
        dut.lk_early.value = 0
        dut.lk_late.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = STATUS
        dut.reg_write_data.value = 0
        dut.reset_n.value = 1
        await self._wait(self.now + femto(1e-9))
        dut.reset_n.value = 0
        self.start_s = self.now / FEMTO + 1e-9
        await self._wait(femto(self.start_s))
        for _ in range(reset_cycles):
            await self.step()
        dut.reset_n.value = 1
        self.reset_cycle = self.cycle

    async def _wait(self, moment):
        if moment > self.now:
            await Timer(moment - self.now, "step")
            self.now = moment

    def _push(self, seconds, kind, value=None):
        heapq.heappush(self.events, (femto(seconds), self.order, kind, value))
        self.order += 1

    def controls(self):
        dut = self.dut
        return {
            "bias_en": int(dut.bias_en.value),
            "preset_en": int(dut.preset_en.value),
            "preset_sel": int(dut.ps1.value) * 2 + int(dut.ps0.value),
            "band": dut.b.value.to_unsigned(),
            "trim": dut.tr.value.to_unsigned(),
            "trim_range": int(dut.trr.value),
            "pd_en": int(dut.pd_en.value),
            "inj_en": int(dut.inj_en.value),
            "force_up": int(dut.force_up.value),
            "mode": int(dut.mode.value),
        }

    def status(self):
        return self.dut.reg_read_data.value.to_unsigned()

    def write(self, address, data):
        """Write a register on the next reference cycle."""
        self.writes.append((address, data))

    def measured_edges(self):
        return self.dut.edge_meter.edges.value.to_signed()

    async def step(self, ref_period_s=None):
        """Run one reference cycle; returns its record."""
        period = self.period_s if ref_period_s is None else ref_period_s
        start = self.start_s
        ctl = self.controls()
        plant_ctl = dict(ctl)
        if ref_period_s is not None:
            plant_ctl["ref_period_s"] = ref_period_s
        out = self.plant.reference_cycle(plant_ctl)

        # Place the counter's states along the cycle, starting where the plant's count started. A
        # mode change can move the count without an edge, and that is applied as a jump after the
        # transitions still pending from the last cycle.
        sequence = SEQUENCES[self.plant.mode]
        first = (self.plant.count - len(out["edges"])) % len(sequence)
        if sequence[first] != self.scheduled:
            pending = max((event[0] for event in self.events if event[2] == "state"), default=0)
            self._push(max(start, pending / FEMTO), "jump", sequence[first])
        for index, edge in enumerate(out["edges"], 1):
            state = sequence[(first + index) % len(sequence)]
            self._push(start + edge + self.counter_delay_s, "state", state)
            if (state == 0b1000) != (sequence[(first + index - 1) % len(sequence)] == 0b1000):
                self._push(start + edge + self.counter_delay_s + WRAP_DELAY_S, "wrap", int(state == 0b1000))
        self.scheduled = sequence[(first + len(out["edges"])) % len(sequence)]

        # reference clock, window flags and host writes
        rise = start + self.clock_delay_s
        if self.clock_jitter_s:
            rise += self.jitter.normal() * self.clock_jitter_s
        self._push(clock_moment(femto(rise), self.events) / FEMTO, "rise")
        self._push(start + self.clock_delay_s + period / 2, "fall")
        flags = (int(out["lk_early"]), int(out["lk_late"])) if self.stuck_flags is None else self.stuck_flags
        self._push(start + FLAG_DELAY_S, "flags", flags)
        if self.writes:
            self._push(start + self.clock_delay_s + period / 2, "write", self.writes.pop(0))
            self._push(start + self.clock_delay_s + period + 100e-12, "write_end")

        end = femto(start + period)
        while self.events and self.events[0][0] < end:
            moment, _, kind, value = heapq.heappop(self.events)
            await self._wait(moment)
            self._apply(kind, value)
        await self._wait(end)

        record = {
            "cycle": self.cycle,
            "ctl": ctl,
            "edges": len(out["edges"]),
            "vc": out["vc"],
            "error_s": out["error_s"],
            "lk_early": out["lk_early"],
            "lk_late": out["lk_late"],
            "status": self.status() if int(self.dut.reg_address.value) == STATUS else self.records[-1]["status"],
        }
        self._check_count()
        self.records.append(record)
        self.start_s = start + period
        self.cycle += 1
        return record

    def _apply(self, kind, value):
        dut = self.dut
        if kind in ("state", "jump"):
            self.state = value
            dut.g.value = value
            if kind == "jump":
                dut.wrap.value = int(value == 0b1000)
            else:
                self.transitions += 1
        elif kind == "wrap":
            dut.wrap.value = value
        elif kind == "rise":
            dut.ref_clk.value = 1
            self.sampled.append(self.transitions)
        elif kind == "fall":
            dut.ref_clk.value = 0
        elif kind == "flags":
            dut.lk_early.value, dut.lk_late.value = value
        elif kind == "write":
            address, data = value
            dut.reg_write.value = 1
            dut.reg_address.value = address
            dut.reg_write_data.value = data
        elif kind == "write_end":
            dut.reg_write.value = 0
            dut.reg_address.value = STATUS

    def _check_count(self):
        """Compare the logic's count with the ring's edges between the same two ref_clk samples.

        The count, read after ref_clk edge m, holds the edges between samples m - 2 and m - 1.
        Counts around a mode change are not judged.
        """
        m = len(self.sampled) - 1
        if self.reset_cycle is None or m - 2 < self.reset_cycle + 3:
            return
        mode = int(self.dut.mode.value)
        if any(r["ctl"]["mode"] != mode for r in self.records[-4:]):
            return
        true = self.sampled[m - 1] - self.sampled[m - 2]
        measured = self.measured_edges()
        self.count_checks += 1
        if measured != true:
            self.count_errors.append((self.cycle, measured, true))

    # conveniences for the cases

    def flag(self, name):
        return bool(self.records[-1]["status"] >> STATUS_BITS.index(name) & 1)

    async def run_until(self, condition, limit, ref_period_s=None):
        """Step until condition(record) holds or limit cycles have run; returns the cycles run or None."""
        for count in range(1, limit + 1):
            record = await self.step(ref_period_s)
            if condition(record):
                return count
        return None

    def locked(self, record):
        return bool(record["status"] >> LOCK_BIT & 1)
