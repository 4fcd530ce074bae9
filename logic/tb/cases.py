"""Cases of the logic's closed-loop testbench"""

import dataclasses
import math

import numpy as np

from harness import CLOCK_DELAY_S, COUNTER_DELAY_S, Loop
from model import sequence
from model.plant import TRIM_CODE_MAX, Plant, PlantParams, trim_setting

MODE, BAND, TRIM, STATUS = 0, 1, 2, 3
LOCK_LIMIT_S = 2e-6
HOLD_CYCLES = 40
TARGET_GAIN = sequence.LOOP_GAIN
GAIN_TOLERANCE = 0.04
PHASES = 50
MIRROR_CODES = 2


def ratio(mode):
    return 16 if mode else 12


class Tally:
    """Checks of one case, each one pass or fail, and the figures that it reports."""

    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failed = []
        self.figures = {}
        self.notes = []

    def check(self, passed, what):
        self.checks += 1
        if not passed:
            self.failed.append(what)
        return passed

    def counts(self, loop, what):
        """One check that every cycle's count in the logic matched the ring."""
        self.check(loop.count_checks > 0 and not loop.count_errors,
                   f"{what}: {len(loop.count_errors)} of {loop.count_checks} counts wrong, first {loop.count_errors[:3]}")

    def result(self):
        return {"case": self.name, "checks": self.checks, "failures": len(self.failed),
                "failed": self.failed, "figures": self.figures, "notes": self.notes}


def limit_cycles(params, seconds=LOCK_LIMIT_S):
    return int(math.floor(seconds * params.f_ref))


def trim_units(ctl):
    """The trim in range-0 units, the code doubled in range 1."""
    return ctl["trim"] << ctl["trim_range"]


def loop_gain(loop):
    """Icp Kvco / (N C fref^2) with the trim in use and the ring's gain where the loop sits."""
    params, plant = loop.params, loop.plant
    ctl = loop.controls()
    kvco = params.gain(ctl["band"], plant.vc)
    icp = trim_units(ctl) * (params.icp_lsb_up + params.icp_lsb_dn) / 2
    return icp * kvco / (ratio(ctl["mode"]) * (params.c1 + params.c2) * params.f_ref ** 2)


def calibration_kicks(loop):
    """Each run of force_up with the loop open, as (code, cycles, vc before, vc after)."""
    records, runs, index = loop.records, [], 0
    while index < len(records):
        ctl = records[index]["ctl"]
        if not (ctl["force_up"] and not ctl["pd_en"]):
            index += 1
            continue
        end = index
        while end + 1 < len(records) and records[end + 1]["ctl"]["force_up"] and not records[end + 1]["ctl"]["pd_en"]:
            end += 1
        after = records[min(end + 2, len(records) - 1)]["vc"]
        runs.append((trim_units(ctl), end - index + 1, records[max(index - 1, 0)]["vc"], after))
        index = end + 1
    return runs


def lock_time_s(loop, since_cycle):
    """From a cycle boundary to the ref_clk edge at which lock was read."""
    return (loop.cycle - since_cycle - 1) / loop.params.f_ref + loop.clock_delay_s


async def start(dut, params, mode, seed=1, phase=0.0, **options):
    """Reset the logic around a new plant and set the mode while the bias settles."""
    loop = Loop(dut, params, seed=seed, ring_phase=phase, **options)
    await loop.begin()
    if mode != 1:
        await loop.run_until(lambda record: False, 3)
        loop.write(MODE, mode)
    return loop


async def until_lock(loop, since_cycle, seconds=LOCK_LIMIT_S, ref_period_s=None):
    """Step until lock is read; returns the lock time, or None past the limit."""
    left = limit_cycles(loop.params, seconds) - (loop.cycle - since_cycle)
    if await loop.run_until(loop.locked, max(left, 0), ref_period_s) is None:
        return None
    return lock_time_s(loop, since_cycle)


async def hold(loop, cycles, ref_period_s=None):
    """Step for some cycles; returns the number of cycles without lock or with lost set."""
    bad = 0
    for _ in range(cycles):
        record = await loop.step(ref_period_s)
        bad += not loop.locked(record) or loop.flag("lost")
    return bad


async def locked_loop(dut, tally, params, mode, seed=1, phase=0.0, what="", **options):
    """A loop brought to lock from cold; returns it, or None after a failed check."""
    loop = await start(dut, params, mode, seed, phase, **options)
    lock = await until_lock(loop, loop.reset_cycle)
    if not tally.check(lock is not None, f"{what}: no lock within 2 us of a cold start"):
        return None
    return loop


# cases

async def cold_start(dut, params, phases=PHASES):
    """Cold start in both modes from random ring phases; lock within 2 us and hold."""
    tally = Tally("cold_start")
    worst = {}
    for mode in (1, 0):
        times, kicks, gains = [], [], []
        draws = np.random.default_rng(1 + mode).random(phases)
        for index, phase in enumerate(draws):
            what = f"N = {ratio(mode)}, phase {phase:.3f}"
            loop = await start(dut, params, mode, seed=100 + index, phase=phase)
            lock = await until_lock(loop, loop.reset_cycle)
            tally.check(lock is not None, f"{what}: no lock within 2 us")
            tally.check(not loop.flag("cal_fail"), f"{what}: cal_fail set")
            if lock is not None:
                times.append(lock)
                gains.append(loop_gain(loop))
                bad = await hold(loop, HOLD_CYCLES)
                tally.check(bad == 0, f"{what}: lock dropped or lost set in {bad} of {HOLD_CYCLES} cycles after lock")
            tally.counts(loop, what)
            kicks.append(sum(r["ctl"]["force_up"] and r["ctl"]["pd_en"] for r in loop.records))
            print(f"cold start {what}: lock {lock * 1e6 if lock else float('nan'):.3f} us, "
                  f"trim {loop.controls()['trim']}, band {loop.controls()['band']}, "
                  f"loop gain {gains[-1] if lock else float('nan'):.3f}, force_up in loop {kicks[-1]}", flush=True)
        name = f"n{ratio(mode)}"
        if times:
            worst[mode] = max(times) if len(times) == phases else None
            tally.figures[f"lock_time_us_worst_{name}"] = max(times) * 1e6
            tally.figures[f"lock_time_us_mean_{name}"] = sum(times) / len(times) * 1e6
            tally.figures[f"loop_gain_min_{name}"] = min(gains)
            tally.figures[f"loop_gain_max_{name}"] = max(gains)
        else:
            worst[mode] = None
        tally.figures[f"locked_runs_{name}"] = len(times)
        tally.figures[f"force_up_in_loop_max_{name}"] = max(kicks)
    return tally, worst


async def relock(dut, params):
    """A mode write from N = 12 to 16 in lock opens the loop and relocks within 2 us."""
    tally = Tally("relock_12_to_16")
    for seed in range(3):
        what = f"seed {seed}"
        loop = await locked_loop(dut, tally, params, 0, seed=seed, phase=0.15 + 0.3 * seed, what=what)
        if loop is None:
            continue
        await hold(loop, 20)
        loop.write(MODE, 1)
        written = loop.cycle
        await loop.run_until(lambda record: False, 6)
        opened = [r for r in loop.records[written:] if not r["ctl"]["pd_en"] and not r["ctl"]["inj_en"]]
        tally.check(bool(opened), f"{what}: the loop stayed closed after the mode write")
        tally.check(any(not r["status"] >> 1 & 1 for r in loop.records[written:]),
                    f"{what}: band_done was not cleared for a new band search")
        lock = await until_lock(loop, written)
        tally.check(lock is not None, f"{what}: no relock within 2 us of the mode write")
        if lock is not None:
            tally.figures[f"relock_us_seed{seed}"] = lock * 1e6
            tally.check(loop.controls()["mode"] == 1, f"{what}: mode pin not at 1")
            bad = await hold(loop, HOLD_CYCLES)
            tally.check(bad == 0, f"{what}: lock dropped or lost set after relock")
        tally.counts(loop, what)
        print(f"relock {what}: {lock * 1e6 if lock else float('nan'):.3f} us after the mode write", flush=True)
    return tally


async def reference_step(dut, params):
    """A 1 % reference frequency step either way keeps lock, at the calibrated trim and at 0.7 and 1.4 times it."""
    tally = Tally("reference_step")
    for mode in (1, 0):
        for scale in (1.0, 0.7, 1.4):
            for sign in (1, -1):
                what = f"N = {ratio(mode)}, trim x{scale}, step {sign:+d} %"
                loop = await locked_loop(dut, tally, params, mode, seed=7, phase=0.35, what=what)
                if loop is None:
                    continue
                if scale != 1.0:
                    code, trim_range = trim_setting(min(2 * TRIM_CODE_MAX, round(trim_units(loop.controls()) * scale)))
                    loop.write(TRIM, trim_range << 7 | code)
                    loop.write(BAND, 0x20)
                bad = await hold(loop, 30)
                tally.check(bad == 0, f"{what}: lock dropped before the step")
                period = 1.0 / (params.f_ref * (1 + sign * 0.01))
                first = len(loop.records)
                bad = await hold(loop, 150, ref_period_s=period)
                flagged = sum(r["lk_early"] or r["lk_late"] for r in loop.records[first:])
                tally.check(bad == 0, f"{what}: lock dropped or lost set in {bad} cycles after the step")
                tally.counts(loop, what)
                print(f"reference step {what}: {bad} cycles out of lock, {flagged} flagged cycles", flush=True)
    return tally


def short_vc(params, band, n, vc_lock):
    """The vc at which the ring makes N - 1.3 edges a reference cycle."""
    wanted = (n - 1.3) * params.f_ref
    low, high = params.vc_window[0] - 0.1, vc_lock
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if params.frequency(band, middle) < wanted else (low, middle)
    return low


async def one_edge_short(dut, params):
    """A ring one edge short in lock is forced up, once dropped there and once held there for 16 cycles."""
    tally = Tally("one_edge_short")
    for mode in (1, 0):
        for held in (0, 16):
            n = ratio(mode)
            what = f"N = {n}, {'held short for 16 cycles' if held else 'dropped short once'}"
            loop = await locked_loop(dut, tally, params, mode, seed=11, phase=0.6, what=what)
            if loop is None:
                continue
            await hold(loop, 20)

            # drop vc to where the ring makes N - 1.3 edges a cycle, and hold it there
            vc = short_vc(params, loop.controls()["band"], n, loop.plant.vc)
            disturbed = len(loop.records)
            for _ in range(max(held, 1)):
                loop.plant.filter.vc = loop.plant.filter.v_int = vc
                await loop.step()
            released = len(loop.records)
            tally.check(loop.records[disturbed]["edges"] <= n - 1,
                        f"{what}: the disturbed ring made {loop.records[disturbed]['edges']} edges, not N - 1 or fewer")
            lost = any(r["status"] >> 5 & 1 for r in loop.records[disturbed:])
            if not lost:
                lost = await loop.run_until(lambda r: r["status"] >> 5 & 1, 40) is not None
            tally.check(lost, f"{what}: lost not set after the slip")

            # the ring must count N again, and lock must come back
            lock = await until_lock(loop, released, seconds=LOCK_LIMIT_S)
            # judge the loop's own force_up, not a calibration kick after a restart
            after = loop.records[disturbed:]
            kicks = [i for i, r in enumerate(after) if r["ctl"]["force_up"] and r["ctl"]["pd_en"]]
            back = next((i for i, r in enumerate(loop.records[released:]) if r["edges"] == n), None)
            tally.check(back is not None and back <= 8, f"{what}: the ring took {back} cycles to count N again")
            tally.check(lock is not None, f"{what}: no lock within 2 us of the release")
            if held:
                tally.check(bool(kicks) and kicks[0] <= 12, f"{what}: force_up not given within 12 cycles (given at {kicks})")
                tally.check(all(b - a >= 8 for a, b in zip(kicks, kicks[1:])), f"{what}: force_up given closer than 8 cycles ({kicks})")
            else:
                tally.check(len(kicks) <= 1, f"{what}: force_up given {len(kicks)} times, fighting the pull-in")
                tally.check(all(r["status"] >> 1 & 1 for r in after), f"{what}: the sequence restarted instead of recovering")
            tally.counts(loop, what)
            relock = (len(loop.records) - released) / params.f_ref
            tally.figures[f"relock_us_n{n}_{'held' if held else 'dropped'}"] = relock * 1e6
            print(f"one edge short {what}: force_up at cycles {kicks}, N again after {back} cycles, "
                  f"lock again {relock * 1e6:.3f} us after the release", flush=True)
    return tally


def synthetic_bands(params, coeffs, **changes):
    """The plant with polynomial bands in place of its own, valid across the vc window.

    A measured plant tables its curves, and a table takes the place of the polynomials, so it is dropped.
    """
    return dataclasses.replace(params, band_coeffs=coeffs, table_vc=[], table_hz=[], vc_lo_valid=params.vc_window[0],
                               vc_hi_valid=params.vc_window[1], **changes)


def scaled_bands(params, scale):
    """Every band's frequency times scale, tabled curves included."""
    return dataclasses.replace(params, band_coeffs=[[c * scale for c in band] for band in params.band_coeffs],
                               table_hz=[[f * scale for f in hertz] for hertz in params.table_hz])


# The linear bands' gain is about a sixth of the ring's, so their pump step is six times the ring's,
# which keeps the loop gain and the calibrated trim where the ring's own would be.
LINEAR_PUMP = 6.0


def linear_bands(params, centre_band, centre_hz, spacing):
    """Bands of equal shape and a linear gain, band k at centre_hz spacing^(centre_band - k) at vmid.

    The gain is set so that f moves 5 % either way between vmid and vlo or vhi.
    """
    slope = 0.05 / (params.vhi - params.vmid)
    coeffs = []
    for band in range(16):
        middle = centre_hz * spacing ** (centre_band - band)
        coeffs.append([middle * slope, middle * (1 - slope * params.vmid)])
    return synthetic_bands(params, coeffs)


async def between_bands(dut, params):
    """Targets that need one band step, or that lie between two bands' vlo to vhi ranges."""
    tally = Tally("between_bands")

    # band 7 centred so that the target sits at these shares of band 7's frequency at vmid
    setups = (
        ("step to band 8", 0.930, 8),
        ("gap, band 7 nearer", 0.948, 7),
        ("gap, band 8 nearer", 0.9395, 8),
    )
    for mode in (1, 0):
        target = ratio(mode) * params.f_ref
        for label, share, expected in setups:
            what = f"N = {ratio(mode)}, {label}"
            bands = scaled_passives(linear_bands(params, 7, target / share, 1.12), LINEAR_PUMP, 1.0, 1.0)
            loop = await start(dut, bands, mode, seed=21, phase=0.25)
            lock = await until_lock(loop, loop.reset_cycle)
            tally.check(not loop.flag("cal_fail"), f"{what}: cal_fail set")
            tally.check(lock is not None, f"{what}: no lock within 2 us")
            tally.check(loop.controls()["band"] == expected, f"{what}: band {loop.controls()['band']}, not {expected}")
            if lock is not None:
                tally.figures[f"lock_us_n{ratio(mode)}_{label.replace(' ', '_').replace(',', '')}"] = lock * 1e6
            tally.counts(loop, what)
            print(f"between bands {what}: band {loop.controls()['band']}, lock "
                  f"{lock * 1e6 if lock else float('nan'):.3f} us, vc {loop.plant.vc:.3f} V", flush=True)
    return tally


def scaled_gain(params, factor):
    """Every band's gain times factor about its frequency at vmid, tabled curves included."""
    coeffs, table = [], []
    for band, band_coeffs in enumerate(params.band_coeffs):
        pivot = params.frequency(band, params.vmid)
        scaled = [c * factor for c in band_coeffs]
        scaled[-1] += (1 - factor) * pivot
        coeffs.append(scaled)
        if params.table_hz:
            table.append([pivot + factor * (f - pivot) for f in params.table_hz[band]])
    return dataclasses.replace(params, band_coeffs=coeffs, table_hz=table)


def scaled_pump(params, pump):
    """UP, DN and force_up currents times pump, since all three come from the same trimmed pump."""
    force = None if params.icp_lsb_force is None else params.icp_lsb_force * pump
    return dict(icp_lsb_up=params.icp_lsb_up * pump, icp_lsb_dn=params.icp_lsb_dn * pump, icp_lsb_force=force)


def scaled_passives(params, pump, resistor, capacitor):
    return dataclasses.replace(
        params, **scaled_pump(params, pump),
        r_zero=params.r_zero * resistor, c1=params.c1 * capacitor, c2=params.c2 * capacitor)


def budget_bands(params, ratio_lo_hi=1.5, spacing=1.05, gain_per_hz=6.0):
    """Bands whose gain falls 1.5:1 from vlo to vhi, the most that the ring's budget allows.

    Band 7 runs at 4.0 GHz at vmid and each band is 5 % slower than the one before, with a gain of
    6 times the band's frequency per volt at vmid, about the redrawn ring's 24 GHz/V at 4.0 GHz.
    """
    curvature = (1 - 1 / ratio_lo_hi) / (params.vhi - params.vlo)
    coeffs = []
    for band in range(16):
        middle = 4.0e9 * spacing ** (7 - band)
        slope = gain_per_hz * middle / (1 - curvature * (params.vmid - params.vlo))
        square = -slope * curvature / 2
        linear = slope + slope * curvature * params.vlo
        coeffs.append([square, linear, middle - square * params.vmid ** 2 - linear * params.vmid])
    return synthetic_bands(params, coeffs)


def design_passives(params, design, pump, resistor, capacitor):
    """The plant with R, C1 and C2 at the design values times their factors, and the pump times its factor.

    The corner's own passive spread is taken out, so a crossing never stacks on it.
    """
    return dataclasses.replace(
        params, **scaled_pump(params, pump),
        r_zero=design.r_zero * resistor, c1=design.c1 * capacitor, c2=design.c2 * capacitor)


def lock_point(params, band, mode):
    """The vc at which the band runs at N f_ref, or None outside the valid range."""
    wanted = ratio(mode) * params.f_ref
    low, high = params.vc_lo_valid, params.vc_hi_valid
    if not params.frequency(band, low) <= wanted <= params.frequency(band, high):
        return None
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if params.frequency(band, middle) < wanted else (low, middle)
    return (low + high) / 2


def needed_trim(params, band, mode):
    """The trim code that gives the target loop gain at the band's lock point, unrounded and unlimited."""
    vc = lock_point(params, band, mode)
    if vc is None:
        return math.nan
    per_code = (params.icp_lsb_up + params.icp_lsb_dn) / 2 * params.gain(band, vc)
    return TARGET_GAIN * ratio(mode) * (params.c1 + params.c2) * params.f_ref ** 2 / per_code


CROSSINGS = (
    ("passives +20 %, slow ring", (1.2, 1.2, 1.2), 0.7),
    ("passives +20 %, fast ring", (1.2, 1.2, 1.2), 1.4),
    ("passives -20 %, slow ring", (0.8, 0.8, 0.8), 0.7),
    ("passives -20 %, fast ring", (0.8, 0.8, 0.8), 1.4),
    ("pump -20 %, R and C +20 %", (0.8, 1.2, 1.2), 1.0),
    ("pump +20 %, R and C -20 %", (1.2, 0.8, 0.8), 1.0),
)
PLANT_CROSSINGS = (
    ("passives +20 %", (1.2, 1.2, 1.2), 1.0),
    ("passives -20 %", (0.8, 0.8, 0.8), 1.0),
    ("pump -20 %, R and C +20 %", (0.8, 1.2, 1.2), 1.0),
    ("pump +20 %, R and C -20 %", (1.2, 0.8, 0.8), 1.0),
)


async def crossed_corners(dut, params, design=None):
    """Gain calibration at crossed corners: Icp Kvco / (N C) within half a trim step and 4 % of its target.

    R, C1 and C2 are set from the design values, so that a crossing replaces the corner's own passive
    spread, and the pump's factor multiplies the pump of the plant. The budget ring has the largest gain
    change that its budget allows between vlo and vhi, slowed or sped up as a ring at a crossing would
    be. The plant's own ring is the corner's, so it runs at the passive crossings alone. In each setup
    the counted kick must run from below the lock point to above it.
    """
    tally = Tally("crossed_corners")
    design = PlantParams.nominal() if design is None else design
    rings = (("budget", budget_bands(params), CROSSINGS), ("plant", params, PLANT_CROSSINGS))
    for name, base, setups in rings:
        worst, locked, codes = 0.0, 0, []
        for mode in (1, 0):
            for label, passives, gain in setups:
                what = f"{name} ring, N = {ratio(mode)}, {label}"
                corner = design_passives(scaled_gain(base, gain), design, *passives)
                loop = await start(dut, corner, mode, seed=31, phase=0.45)
                lock = await until_lock(loop, loop.reset_cycle)
                trim, band = trim_units(loop.controls()), loop.controls()["band"]
                needed = needed_trim(corner, band, mode)
                codes.append(needed)
                error = loop_gain(loop) / TARGET_GAIN - 1 if lock is not None else math.nan
                kicks = calibration_kicks(loop)
                straddles = bool(kicks) and kicks[-1][2] < loop.plant.vc < kicks[-1][3]
                tally.check(lock is not None, f"{what}: no lock within 2 us (cal_fail {int(loop.flag('cal_fail'))}, "
                                              f"band {band}, needed trim {needed:.1f})")
                if lock is not None:
                    tolerance = 0.5 / trim + GAIN_TOLERANCE
                    tally.check(abs(error) <= tolerance,
                                f"{what}: loop gain {error * 100:+.1f} % from its target, more than {tolerance * 100:.1f} %")
                    tally.check(straddles, f"{what}: the counted kick runs from {kicks[-1][2] if kicks else math.nan:.3f} "
                                           f"to {kicks[-1][3] if kicks else math.nan:.3f} V, not across the lock point")
                    worst = max(worst, abs(error))
                    locked += 1
                tally.counts(loop, what)
                steps = ", ".join(f"{code} x {cycles} ({before:.3f} to {after:.3f} V)" for code, cycles, before, after in kicks)
                print(f"crossed corner {what}: force_up {steps}, band {band}, trim {trim}, needed {needed:.1f}, "
                      f"cal_fail {int(loop.flag('cal_fail'))}, loop gain {error * 100:+.1f} % from target, "
                      f"vc {loop.plant.vc:.3f} V, lock {lock * 1e6 if lock else float('nan'):.3f} us", flush=True)
        if locked:
            tally.figures[f"loop_gain_error_pct_worst_{name}_ring"] = worst * 100
        tally.figures[f"locked_runs_{name}_ring"] = locked
        tally.figures[f"needed_trim_max_{name}_ring"] = max((code for code in codes if not math.isnan(code)), default=math.nan)
    return tally


async def phase_sweep(dut, params):
    """Counts with the ring's edges swept past the sampling edge in 5 ps steps, with 2 ps rms jitter.

    A free-running ring 5 ps a reference cycle fast sweeps every counter transition past ref_clk.
    In lock, ref_clk is moved across the wrap in 5 ps steps with 2 ps rms of its own jitter.
    """
    tally = Tally("phase_sweep")
    for mode in (1, 0):
        n = ratio(mode)
        what = f"N = {n}, free-running"
        period = 1.0 / params.f_ref
        hertz = n / (period - 5e-12)
        free = synthetic_bands(params, [[hertz]] * 16, jitter_rms_s=2e-12)
        loop = await start(dut, free, mode, seed=41, phase=0.5)
        cycles = n * 50 + 30
        await loop.run_until(lambda record: False, cycles)
        tally.check(loop.count_checks >= cycles - 20, f"{what}: only {loop.count_checks} counts judged")
        tally.counts(loop, what)
        print(f"phase sweep {what}: {len(loop.count_errors)} count errors in {loop.count_checks} cycles", flush=True)

    for mode in (1, 0):
        what = f"N = {ratio(mode)}, in lock"
        loop = await locked_loop(dut, tally, params, mode, seed=43, phase=0.7, what=what, clock_jitter_s=2e-12)
        if loop is None:
            continue
        await hold(loop, 10)
        bad = 0
        for step in range(-5, 6):
            loop.clock_delay_s = COUNTER_DELAY_S + step * 5e-12
            bad += await hold(loop, 30)
        tally.check(bad == 0, f"{what}: lock dropped or lost set in {bad} cycles of the sweep")
        tally.counts(loop, what)
        print(f"phase sweep {what}: {bad} cycles out of lock, {len(loop.count_errors)} count errors", flush=True)
    return tally


async def cannot_reach(dut, params):
    """A ring that cannot reach N fref ends in cal_fail with the loop open."""
    tally = Tally("cannot_reach")
    for mode, scale in ((1, 0.3), (0, 0.22)):
        what = f"N = {ratio(mode)}, every band x{scale}"
        slow = scaled_bands(params, scale)
        loop = await start(dut, slow, mode, seed=51, phase=0.1)
        failed = await loop.run_until(lambda record: record["status"] >> 3 & 1, limit_cycles(params))
        tally.check(failed is not None, f"{what}: cal_fail not set within 2 us")
        await loop.run_until(lambda record: False, 100)
        tail = loop.records[-100:]
        tally.check(all(r["status"] >> 3 & 1 for r in tail), f"{what}: cal_fail did not stay set")
        tally.check(all(not r["ctl"]["pd_en"] and not r["ctl"]["inj_en"] for r in tail), f"{what}: loop not left open")
        tally.check(not any(loop.locked(r) for r in loop.records), f"{what}: lock was declared")
        tally.counts(loop, what)
        print(f"cannot reach {what}: cal_fail after {failed} cycles", flush=True)
    return tally


def typical_needed_trim(params, mode):
    """The median over the bands with a lock point of the trim that each needs, in range-0 units."""
    needed = [needed_trim(params, band, mode) for band in range(16)]
    return float(np.median([code for code in needed if not math.isnan(code)]))


async def trim_range(dut, params):
    """A weak pump calibrates in range 1, and one too weak for range 1 ends in cal_fail.

    The pump is scaled so that the bands' median need is 190 units, well inside range 1, or 400 units,
    beyond its 254.
    """
    tally = Tally("trim_range")
    for mode in (1, 0):
        typical = typical_needed_trim(params, mode)
        for wanted in (190, 400):
            what = f"N = {ratio(mode)}, pump for {wanted} units"
            weak = scaled_passives(params, typical / wanted, 1.0, 1.0)
            loop = await start(dut, weak, mode, seed=41, phase=0.3)
            lock = await until_lock(loop, loop.reset_cycle)
            ctl = loop.controls()
            needed = needed_trim(weak, ctl["band"], mode)
            if wanted <= 2 * TRIM_CODE_MAX:
                tally.check(lock is not None, f"{what}: no lock within 2 us (band {ctl['band']}, needed {needed:.1f})")
                tally.check(ctl["trim_range"] == 1, f"{what}: range {ctl['trim_range']}, code {ctl['trim']}")
                error = loop_gain(loop) / TARGET_GAIN - 1 if lock is not None else math.nan
                tolerance = 0.5 / max(trim_units(ctl), 1) + GAIN_TOLERANCE
                tally.check(abs(error) <= tolerance,
                            f"{what}: loop gain {error * 100:+.1f} % from its target, more than {tolerance * 100:.1f} %")
                if lock is not None:
                    tally.figures[f"range_one_code_n{ratio(mode)}"] = ctl["trim"]
            else:
                tally.check(loop.flag("cal_fail"), f"{what}: cal_fail not set (trim {ctl['trim']}, range {ctl['trim_range']})")
                tally.check(lock is None and not ctl["pd_en"], f"{what}: the loop closed")
            tally.counts(loop, what)
            print(f"trim range {what}: band {ctl['band']}, code {ctl['trim']}, range {ctl['trim_range']}, "
                  f"needed {needed:.1f}, cal_fail {int(loop.flag('cal_fail'))}, "
                  f"lock {lock * 1e6 if lock else float('nan'):.3f} us", flush=True)
    return tally


async def recovery_timeout(dut, params):
    """With a window flag stuck, each try times out 64 cycles after the loop closes, and the third ends in cal_fail."""
    tally = Tally("recovery_timeout")
    what = "N = 16, lk_late stuck"
    loop = await start(dut, params, 1, seed=61, phase=0.3, stuck_flags=(0, 1))
    failed = await loop.run_until(lambda record: record["status"] >> 3 & 1, 3 * 600)
    tally.check(failed is not None, f"{what}: cal_fail not set")
    await loop.run_until(lambda record: False, 50)
    records = loop.records
    closes = [i for i in range(1, len(records)) if records[i]["ctl"]["pd_en"] and not records[i - 1]["ctl"]["pd_en"]]
    opens = [i for i in range(1, len(records)) if not records[i]["ctl"]["pd_en"] and records[i - 1]["ctl"]["pd_en"]]
    tally.check(len(closes) == 3, f"{what}: the loop closed {len(closes)} times, not 3")
    spans = [o - c for c, o in zip(closes, opens)]
    tally.check(len(spans) == 3 and all(64 <= span <= 67 for span in spans), f"{what}: closed for {spans} cycles, not 64")
    tail = loop.records[-40:]
    tally.check(all(not r["ctl"]["pd_en"] and not r["ctl"]["inj_en"] for r in tail), f"{what}: loop not left open")
    tally.check(not any(loop.locked(r) for r in loop.records), f"{what}: lock was declared")
    print(f"recovery timeout {what}: closed at cycles {closes}, for {spans} cycles, cal_fail at {failed}", flush=True)
    return tally


async def calibration_mirror(dut, params, design=None):
    """The Python start-up steps choose the logic's kicks and trim around the same plants.

    The setups set R, C1 and C2 from the design values, as the crossed corners do.
    """
    tally = Tally("calibration_mirror")
    design = PlantParams.nominal() if design is None else design
    setups = (
        ("budget ring, passives +20 %, slow ring", budget_bands(params), (1.2, 1.2, 1.2), 0.7),
        ("budget ring, pump -20 %, R and C +20 %", budget_bands(params), (0.8, 1.2, 1.2), 1.0),
        ("budget ring, pump +20 %, R and C -20 %", budget_bands(params), (1.2, 0.8, 0.8), 1.0),
        ("budget ring, pump -50 %, fast ring", budget_bands(params), (0.5, 1.0, 1.0), 1.4),
        ("plant ring, passives +20 %, slow ring", params, (1.2, 1.2, 1.2), 0.7),
    )
    for mode in (1, 0):
        for label, base, passives, gain in setups:
            what = f"{label}, N = {ratio(mode)}"
            corner = design_passives(scaled_gain(base, gain), design, *passives)
            loop = await start(dut, corner, mode, seed=31, phase=0.45)
            lock = await until_lock(loop, loop.reset_cycle)
            logic = [(code, cycles) for code, cycles, _, _ in calibration_kicks(loop)]
            trim = trim_units(loop.controls())

            model = sequence.StartUp(Plant(corner, seed=31, ring_phase=0.45), mode,
                                     sample_skew_s=COUNTER_DELAY_S - CLOCK_DELAY_S).start()
            steps = [(model.lead_code, model.lead_cycles)] if model.lead_cycles else []
            steps.append((model.cal_code, model.kick_cycles))

            tally.check(lock is not None and model.locked_at >= 0, f"{what}: logic lock {lock}, model lock at {model.locked_at}")
            # The Python steps count each edge in the cycle whose ref_clk sample sees it, as the logic
            # does, because on a ring of lower gain a lead moves the count by only 25 to 40 edges and
            # one edge there moves the counted kick's code by up to 4 %. MIRROR_CODES is two codes of
            # the 0.16 uA unit.
            agree = len(logic) == len(steps) and all(
                cycles == model_cycles and abs(code - model_code) <= MIRROR_CODES
                for (code, cycles), (model_code, model_cycles) in zip(logic, steps))
            tally.check(agree, f"{what}: force_up {logic} in the logic, {steps} in the model")
            tally.check(abs(trim - model.trim) <= MIRROR_CODES, f"{what}: trim {trim} in the logic, {model.trim} in the model")
            print(f"calibration mirror {what}: logic {logic} trim {trim}, model {steps} trim {model.trim}", flush=True)
    return tally
