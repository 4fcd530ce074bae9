"""Start-up sequence run on the plant"""

from dataclasses import dataclass, field

from model.plant import TRIM_CODE_MAX, Plant, PlantError, trim_setting

BIAS_CYCLES = 13
SETTLE_CYCLES = 4
SEARCH_CYCLES = 16
CHECK_CYCLES = 32
CAL_CYCLES = 64
# The sequencer's divider gives one quotient bit a cycle after a start cycle, and the state
# moves on a cycle after done, so a divide takes two cycles more than the quotient has bits.
QUOTIENT_BITS = 10
DIVIDE_CYCLES = QUOTIENT_BITS + 2
CLOSE_CYCLES = 2
LOCK_CYCLES = 32
LOSS_CYCLES = 8
TIMEOUT_CYCLES = 64
RESTARTS = 2
VLO, VMID, VHI = 0, 1, 2

# the sequencer's parameters, in the same integer units
VLO_MV, VHI_MV = 280, 380
VC_MIN_MV, VC_MAX_MV = 200, 450
CAL_SCALE_Q4 = 2000
CAL_CODE_RANGE = (24, TRIM_CODE_MAX)
KICK_SHIFT_MAX = 3
LOOP_GAIN = 0.19

# force_up gives 0.85 of the detector's charge slope a code (model bench detector runs, 0.847 to
# 0.855 over the corners), so the counted kick aims at 0.85 of the loop's gain
FORCE_SHARE = 0.85
GAIN_Q8 = round(LOOP_GAIN * FORCE_SHARE * CAL_CYCLES * 256)
TARGET_GAIN = GAIN_Q8 / (CAL_CYCLES * 256)
QUOTIENT_LIMIT = 1 << QUOTIENT_BITS


@dataclass
class Outcome:
    band: int = -1
    trim: int = 0
    trim_code: int = 0
    trim_range: int = 0
    cal_code: int = 0
    kick_cycles: int = 0
    lead_code: int = 0
    lead_cycles: int = 0
    gain_count: int = 0
    kick_from_v: float = 0.0
    kick_to_v: float = 0.0
    locked_at: int = -1
    restarts: int = 0
    cal_fail: bool = False
    log: list = field(default_factory=list)


def divide(dividend, divisor):
    """The sequencer's serial divider: (quotient, overflow) of two non-negative integers."""
    if divisor <= 0 or dividend < 0 or dividend >= divisor * QUOTIENT_LIMIT:
        return 0, True
    return dividend // divisor, False


def split_kick(codes, overflow=False):
    """Code and cycles of force_up for a charge of codes code-cycles.

    The kick is the shortest power of two in cycles that keeps the rounded code at or under the top
    of its range. A charge under the lowest code gets that code for one cycle.
    """
    low, high = CAL_CODE_RANGE
    if overflow:
        return high, 1 << KICK_SHIFT_MAX
    if codes < low:
        return low, 1
    for shift in range(KICK_SHIFT_MAX + 1):
        if codes <= high << shift:
            return (codes + (1 << shift >> 1)) >> shift, 1 << shift
    return high, 1 << KICK_SHIFT_MAX


def lead_kick(deficit, span):
    """Code and cycles of the first kick, or (0, 0) for none.

    deficit is the 64-cycle count short of the target at the start level, span the 32-cycle change
    from vlo to vhi. The first kick is sized for three eighths of the deficit at 0.4 mV a code-cycle.
    """
    wanted = (deficit >> 2) + (deficit >> 3) if deficit > 0 else 0
    codes, overflow = divide(CAL_SCALE_Q4 * wanted + 8 * span, 16 * span)
    if not overflow and codes < CAL_CODE_RANGE[0]:
        return 0, 0
    return split_kick(codes, overflow)


def counted_kick(target, before, span, lead_charge, lead_change):
    """Code and cycles of the counted kick, to end as far above the target as it starts below.

    The first kick's charge in code-cycles and the change of the count that it made give the codes
    needed, and where there was no lead the kick is sized at 0.4 mV a code-cycle.
    """
    wanted = max(2 * (target - before), target >> 5)
    if lead_charge and lead_change > 0:
        return split_kick(*divide(wanted * lead_charge + (lead_change >> 1), lead_change))
    return split_kick(*divide(CAL_SCALE_Q4 * wanted + 8 * span, 16 * span))


def trim_from_count(code, cycles, n, gain_count):
    """The trim for a loop gain of TARGET_GAIN from the counted change of a kick, rounded."""
    return (GAIN_Q8 * code * cycles * n + 128 * gain_count) // (256 * gain_count)


class StartUp:
    """The start-up steps of the logic, written out in Python for the model's own cases.

    Counts are whole ring edges per window, as the wrap counters give them. count_error scales the
    counted gain change, to place the calibration at either end of its counting error. sample_skew_s
    is how much later the counter's state reaches its sampling flops than ref_clk does, so an edge
    within that time of a cycle's end is counted in the next cycle, as the logic counts it.
    """

    def __init__(self, plant, mode, count_error=0.0, band=None, sample_skew_s=0.0):
        if not isinstance(plant, Plant):
            raise PlantError("StartUp needs a Plant")
        self.plant = plant
        self.mode = mode
        self.n = 12 if mode == 0 else 16
        self.count_error = count_error
        self.forced_band = band
        self.sample_skew_s = sample_skew_s
        self.late_edges = 0
        self.cycle = 0
        self.ref_period_s = None
        self.outcome = Outcome()

    def _run(self, cycles, **pins):
        ctl = dict(bias_en=1, preset_en=0, preset_sel=VMID, band=max(self.outcome.band, 0), trim=0,
                   pd_en=0, inj_en=0, force_up=0, mode=self.mode)
        ctl.update(pins)
        ctl["trim"], ctl["trim_range"] = trim_setting(ctl["trim"])
        if self.ref_period_s is not None:
            ctl["ref_period_s"] = self.ref_period_s
        period = ctl.get("ref_period_s", 1.0 / self.plant.params.f_ref)
        edges = 0
        outs = []
        for _ in range(cycles):
            out = self.plant.reference_cycle(ctl)

            # carry the edges that the sample misses into the next cycle
            late = sum(moment >= period - self.sample_skew_s for moment in out["edges"]) if self.sample_skew_s else 0
            edges += len(out["edges"]) - late + self.late_edges
            self.late_edges = late
            outs.append(out)
            self.cycle += 1
        return edges, outs

    def _count(self, band, level, cycles, preset=True):
        """Edges in a window, with vc preset or left where it is.

        The count reaches the sequencer SETTLE_CYCLES after the ring makes it, one cycle in the output
        register and three in the edge meter. Its window therefore holds the first cycles at the new
        controls, and the settling cycles come after it.
        """
        edges, _ = self._run(cycles, band=band, preset_en=int(preset), preset_sel=level)
        self._run(SETTLE_CYCLES, band=band, preset_en=int(preset), preset_sel=level)
        return edges

    def search(self):
        """Four binary steps at vmid, keeping each bit whose band is still too fast.

        Returns the band, and the last band kept with its vmid count scaled to CHECK_CYCLES (None
        where no bit was kept).
        """
        band, mid = 0, None
        for bit in (8, 4, 2, 1):
            count = self._count(band | bit, VMID, SEARCH_CYCLES)
            if count > SEARCH_CYCLES * self.n:
                band |= bit
                mid = (band, 2 * count)
        return band, mid

    def check(self, band):
        """Step one band until vlo and vhi bracket the target, then keep the nearer of the last two.

        Returns (band, low, high) counts over CHECK_CYCLES, or None where the extrapolated lock point
        leaves the control window.
        """
        target = CHECK_CYCLES * self.n
        previous = None
        direction = 0
        while True:
            low = self._count(band, VLO, CHECK_CYCLES)
            high = self._count(band, VHI, CHECK_CYCLES)

            # decide for one cycle at vmid
            self._run(1, band=band, preset_en=1)
            too_fast, too_slow = low > target, high < target
            distance = low - target if too_fast else target - high
            take_previous = (too_fast or too_slow) and previous is not None and previous[3] < distance
            step = 1 if too_fast else -1 if too_slow else 0
            free = self.forced_band is None and 0 <= band + step <= 15 and step != -direction
            if step and free:
                previous = (band, low, high, distance)
                direction = step
                band += step
                continue
            if take_previous:
                band, low, high = previous[:3]
            span = high - low
            lock = (target - low) * (VHI_MV - VLO_MV)
            if span <= 0 or not span * (VC_MIN_MV - VLO_MV) <= lock <= span * (VC_MAX_MV - VLO_MV):
                return None
            return band, low, high

    def start_level(self, low, high, mid):
        """The highest preset at least 1.6 % below the target, with its count over CHECK_CYCLES."""
        target = CHECK_CYCLES * self.n
        limit = target - (target >> 6)
        if high <= limit:
            return VHI, high
        if mid <= limit:
            return VMID, mid
        return VLO, low

    def calibrate(self, band, low, high, mid):
        """Lead from the start level, count, kick across the lock point and count again.

        Returns the trim in range-0 units as the pump applies it, after the range bit's rounding.
        """
        target = CAL_CYCLES * self.n
        span = high - low
        if span <= 0:
            raise PlantError(f"band {band}: vhi does not run faster than vlo")
        level, start = self.start_level(low, high, mid)
        start *= CAL_CYCLES // CHECK_CYCLES

        # preset while the first kick is divided, then release it with that kick
        self._run(DIVIDE_CYCLES, band=band, preset_en=1, preset_sel=level)
        lead_code, lead_cycles = lead_kick(target - start, span)
        self._run(lead_cycles, band=band, trim=lead_code, force_up=1)

        # count, then kick across the lock point
        before = self._count(band, level, CAL_CYCLES, preset=False)
        self._run(DIVIDE_CYCLES, band=band)
        code, cycles = counted_kick(target, before, span, lead_code * lead_cycles, before - start)
        self.outcome.kick_from_v = self.plant.vc
        self._run(cycles, band=band, trim=code, force_up=1)

        # count again and trim from the change
        after = self._count(band, level, CAL_CYCLES, preset=False)
        self.outcome.kick_to_v = self.plant.vc
        self._run(DIVIDE_CYCLES, band=band)
        gain_count = round((after - before) * (1 + self.count_error))
        self.outcome.cal_code, self.outcome.kick_cycles = code, cycles
        self.outcome.lead_code, self.outcome.lead_cycles = lead_code, lead_cycles
        self.outcome.gain_count = gain_count
        if gain_count <= 0 or gain_count >= 2048:
            raise PlantError(f"band {band}: force_up changed the count by {gain_count} edges")
        trim = trim_from_count(code, cycles, self.n, gain_count)
        self.close_level = self._close_level(low, high, mid, after)

        # a trim out of range leaves the loop open and the old trim in place
        setting = trim_setting(trim) if trim >= 1 else None
        if setting is None:
            self.outcome.cal_fail = True
            return self.outcome.trim
        self.outcome.trim_code, self.outcome.trim_range = setting
        return setting[0] << setting[1]

    def _close_level(self, low, high, mid, after):
        """The preset nearest above the target, or None to close from the kick's end."""
        target = CHECK_CYCLES * self.n
        best, best_excess = None, (after >> 1) - target
        for level, count in ((VHI, high), (VMID, mid), (VLO, low)):
            excess = count - target
            if (excess >= 0 and (best_excess < 0 or excess < best_excess)) or (excess < 0 and best_excess < 0 and excess > best_excess):
                best, best_excess = level, excess
        return best

    def track(self, cycles):
        """Close the loop; returns the cycle of the lock flag or -1."""
        if self.close_level is not None:
            self._run(CLOSE_CYCLES, band=self.outcome.band, trim=self.outcome.trim, preset_en=1, preset_sel=self.close_level)
        else:
            self._run(CLOSE_CYCLES, band=self.outcome.band, trim=self.outcome.trim)
        run = 0
        for _ in range(cycles):
            _, (out,) = self._run(1, band=self.outcome.band, trim=self.outcome.trim, pd_en=1, inj_en=1)
            good = len(out["edges"]) == self.n and not out["lk_early"] and not out["lk_late"]
            run = run + 1 if good else 0
            if run >= LOCK_CYCLES:
                return self.cycle
        return -1

    def start(self, bias=True, track_cycles=TIMEOUT_CYCLES, restarts=RESTARTS):
        """Bias, search, check, calibrate and track, from step 2 again while no lock comes."""
        if bias:
            self._run(BIAS_CYCLES, preset_en=1)
        for attempt in range(restarts + 1):
            if self.forced_band is None:
                band, mid = self.search()
            else:
                band, mid = self.forced_band, None
            checked = self.check(band)
            if checked is None:
                self.outcome.cal_fail = True
                break
            self.outcome.band, low, high = checked
            mid_count = mid[1] if mid is not None and mid[0] == self.outcome.band else (low + high) >> 1
            self.outcome.trim = self.calibrate(self.outcome.band, low, high, mid_count)
            if self.outcome.cal_fail:
                break
            self.outcome.locked_at = self.track(track_cycles)
            self.outcome.restarts = attempt
            if self.outcome.locked_at >= 0:
                break
        return self.outcome


def hold(plant, band, trim, mode, cycles, ref_period_s):
    """Run closed; returns the longest run of cycles with a window flag or a wrong count."""
    n = 12 if mode == 0 else 16
    worst = run = 0
    code, trim_range = trim_setting(trim)
    ctl = dict(bias_en=1, preset_en=0, preset_sel=VMID, band=band, trim=code, trim_range=trim_range, pd_en=1, inj_en=1,
               force_up=0, mode=mode, ref_period_s=ref_period_s)
    errors = []
    for _ in range(cycles):
        out = plant.reference_cycle(ctl)
        bad = len(out["edges"]) != n or out["lk_early"] or out["lk_late"]
        run = run + 1 if bad else 0
        worst = max(worst, run)
        errors.append(out["error_s"])
    return worst, errors
