"""Start-up sequence run on the plant"""

from dataclasses import dataclass, field

from model.plant import Plant, PlantError

BIAS_CYCLES = 13
SETTLE_CYCLES = 4
SEARCH_CYCLES = 16
CHECK_CYCLES = 32
CAL_CYCLES = 64
LOCK_CYCLES = 32
LOSS_CYCLES = 8
TIMEOUT_CYCLES = 64
RESTARTS = 2
TARGET_GAIN = 0.19
CAL_CODE_RANGE = (12, 63)
VLO, VMID, VHI = 0, 1, 2


@dataclass
class Outcome:
    band: int = -1
    trim: int = 0
    cal_code: int = 0
    gain_count: int = 0
    locked_at: int = -1
    restarts: int = 0
    cal_fail: bool = False
    log: list = field(default_factory=list)


class StartUp:
    """The start-up steps of the logic, written out in Python for the model's own cases.

    Counts are whole ring edges per window, as the wrap counters give them. count_error scales the
    counted gain change, to place the calibration at either end of its counting error.
    """

    def __init__(self, plant, mode, count_error=0.0, band=None):
        if not isinstance(plant, Plant):
            raise PlantError("StartUp needs a Plant")
        self.plant = plant
        self.mode = mode
        self.n = 12 if mode == 0 else 16
        self.count_error = count_error
        self.forced_band = band
        self.cycle = 0
        self.ref_period_s = None
        self.outcome = Outcome()

    def _run(self, cycles, **pins):
        ctl = dict(bias_en=1, preset_en=0, preset_sel=VMID, band=max(self.outcome.band, 0), trim=0,
                   pd_en=0, inj_en=0, force_up=0, mode=self.mode)
        ctl.update(pins)
        if self.ref_period_s is not None:
            ctl["ref_period_s"] = self.ref_period_s
        edges = 0
        outs = []
        for _ in range(cycles):
            out = self.plant.reference_cycle(ctl)
            edges += len(out["edges"])
            outs.append(out)
            self.cycle += 1
        return edges, outs

    def _count(self, band, level, cycles, preset=True):
        """Edges in a window after SETTLE_CYCLES, with vc preset or left where it is."""
        self._run(SETTLE_CYCLES, band=band, preset_en=int(preset), preset_sel=level)
        edges, _ = self._run(cycles, band=band, preset_en=int(preset), preset_sel=level)
        return edges

    def search(self):
        """Four binary steps at vmid, keeping each bit whose band is still too fast."""
        band = 0
        for bit in (8, 4, 2, 1):
            if self._count(band | bit, VMID, SEARCH_CYCLES) > SEARCH_CYCLES * self.n:
                band |= bit
        return band

    def check(self, band):
        """Step one band until vlo and vhi bracket the target; returns (band, low, high) counts."""
        target = CHECK_CYCLES * self.n
        tried = {}
        direction = 0
        while True:
            low = self._count(band, VLO, CHECK_CYCLES)
            high = self._count(band, VHI, CHECK_CYCLES)
            tried[band] = (low, high)
            too_fast, too_slow = low > target, high < target
            step = 1 if too_fast else -1 if too_slow else 0
            if step == 0 or self.forced_band is not None or not 0 <= band + step <= 15 or step == -direction:
                break
            direction = step
            band += step

        def distance(code):
            low, high = tried[code]
            return max(low - target, target - high, 0)

        band = min(tried, key=distance)
        return (band, *tried[band])

    def calibrate(self, band, low, high):
        """One cycle of force_up at a small code, the frequency change counted before and after."""
        target = CHECK_CYCLES * self.n
        span = high - low
        if span <= 0:
            raise PlantError(f"band {band}: vhi does not run faster than vlo")
        # size the step for about 6 % of the target at 0.8 mV a code, as the logic's CAL_SCALE_Q4 does
        code = int((120 * target + 8 * span) // (16 * span))
        code = min(max(code, CAL_CODE_RANGE[0]), CAL_CODE_RANGE[1])
        start = target - low - (target >> 5)
        level = VLO if 4 * start < span else VMID if 4 * start < 3 * span else VHI

        self._run(SETTLE_CYCLES, band=band, preset_en=1, preset_sel=level)
        self._run(SETTLE_CYCLES, band=band, trim=code)
        before, _ = self._run(CAL_CYCLES, band=band, trim=code)
        self._run(1, band=band, trim=code, force_up=1)
        self._run(SETTLE_CYCLES, band=band, trim=code)
        after, _ = self._run(CAL_CYCLES, band=band, trim=code)
        gain_count = round((after - before) * (1 + self.count_error))
        if gain_count <= 0:
            raise PlantError(f"band {band}: force_up did not speed the ring ({gain_count} edges)")
        scale = round(TARGET_GAIN * CAL_CYCLES * 256)
        trim = (scale * code * self.n + 128 * gain_count) // (256 * gain_count)
        self.outcome.cal_code, self.outcome.gain_count = code, gain_count
        if not 1 <= trim <= 63:
            self.outcome.cal_fail = True
        return min(max(trim, 1), 63)

    def track(self, cycles):
        """Close the loop; returns the cycle of the lock flag or -1."""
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
            band = self.search() if self.forced_band is None else self.forced_band
            self.outcome.band, low, high = self.check(band)
            self.outcome.trim = self.calibrate(self.outcome.band, low, high)
            self.outcome.locked_at = self.track(track_cycles)
            self.outcome.restarts = attempt
            if self.outcome.locked_at >= 0:
                break
        return self.outcome


def hold(plant, band, trim, mode, cycles, ref_period_s):
    """Run closed; returns the longest run of cycles with a window flag or a wrong count."""
    n = 12 if mode == 0 else 16
    worst = run = 0
    ctl = dict(bias_en=1, preset_en=0, preset_sel=VMID, band=band, trim=trim, pd_en=1, inj_en=1, force_up=0,
               mode=mode, ref_period_s=ref_period_s)
    errors = []
    for _ in range(cycles):
        out = plant.reference_cycle(ctl)
        bad = len(out["edges"]) != n or out["lk_early"] or out["lk_late"]
        run = run + 1 if bad else 0
        worst = max(worst, run)
        errors.append(out["error_s"])
    return worst, errors
