"""Per-cycle plant of the MDLL"""

import bisect
import json
import math
import sys
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

# Gray sequences of the edge counter, last state 1000 in both modes
GRAY_16 = [0b0000, 0b0001, 0b0011, 0b0010, 0b0110, 0b0111, 0b0101, 0b0100,
           0b1100, 0b1101, 0b1111, 0b1110, 0b1010, 0b1011, 0b1001, 0b1000]
GRAY_12 = [g for g in GRAY_16 if not ((g >> 3) ^ (g >> 2)) & 1 or not g & 1]
SEQUENCES = {0: GRAY_12, 1: GRAY_16}
PRESET_NAMES = {0: "vlo", 1: "vmid", 2: "vhi"}
CONTROLS = ("bias_en", "preset_en", "preset_sel", "band", "trim", "trim_range", "pd_en", "inj_en", "force_up", "mode")
TRIM_CODE_MAX = 127
# pump current a code in range 0, set by the reference mirror's Nref in circuits/cp.sp
PUMP_UNIT = 0.16e-6


def trim_setting(units):
    """Code and range bit for a trim in range-0 units, as the sequencer sets them, or None out of range.

    Above TRIM_CODE_MAX the range bit doubles the unit and the code is halved, rounding half up.
    """
    if isinstance(units, bool) or not isinstance(units, (int, np.integer)) or not 0 <= units <= 2 * TRIM_CODE_MAX:
        return None
    if units <= TRIM_CODE_MAX:
        return int(units), 0
    return (int(units) + 1) >> 1, 1

# Redrawn ring at tt (schematic): band 2's curve from free-running ring runs, and the frequency of four
# bands at vmid from the model bench. The other bands follow with the period linear in band code.
RING_VC = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45]
RING_BAND = 2
RING_GHZ = [1.1522, 2.3355, 3.6678, 5.0282, 6.3229, 7.4316]
RING_VMID = 0.3321
RING_VMID_GHZ = {0: 6.2768, 2: 4.5372, 5: 3.0013, 15: 1.3571}

ROOT = Path(__file__).resolve().parents[1]
FILTER_NETLIST = ROOT / "circuits/filter.sp"


class PlantError(ValueError):
    """Parameters or controls that the plant cannot run with."""


@dataclass
class PlantParams:
    f_ref: float
    vdd: float
    band_coeffs: list
    vc_lo_valid: float
    vc_hi_valid: float
    vlo: float
    vmid: float
    vhi: float
    vc_window: tuple
    icp_lsb_up: float
    icp_lsb_dn: float
    r_zero: float
    c1: float
    c2: float
    detector_offset_s: float
    reset_delay_s: float
    flag_late_s: float
    flag_early_s: float
    jitter_rms_s: float = 2e-12
    injection_memory: float = 0.0
    corner: str = "tt"
    source: str = ""
    table_vc: list = field(default_factory=list)
    table_hz: list = field(default_factory=list)
    # force_up's current a code; files written before it was measured leave it out, and take UP's
    icp_lsb_force: float = None

    def __post_init__(self):
        self.validate()

    def validate(self):
        """Refuse missing, garbled or unphysical values."""
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("corner", "source"):
                if not isinstance(value, str):
                    raise PlantError(f"{item.name} must be text, not {value!r}")
            elif item.name in ("table_vc", "table_hz"):
                continue
            elif item.name == "icp_lsb_force" and value is None:
                continue
            elif item.name == "band_coeffs":
                if not isinstance(value, (list, tuple)) or len(value) != 16:
                    raise PlantError("band_coeffs must hold 16 polynomials, one a band")
                for band, coeffs in enumerate(value):
                    if not isinstance(coeffs, (list, tuple)) or not 1 <= len(coeffs) <= 8 or not all(_finite(c) for c in coeffs):
                        raise PlantError(f"band {band}: coefficients must be 1 to 8 finite numbers, not {coeffs!r}")
            elif item.name == "vc_window":
                if not isinstance(value, (list, tuple)) or len(value) != 2 or not all(_finite(v) for v in value):
                    raise PlantError(f"vc_window must be two numbers, not {value!r}")
            elif not _finite(value):
                raise PlantError(f"{item.name} must be a finite number, not {value!r}")
        self.band_coeffs = [[float(c) for c in coeffs] for coeffs in self.band_coeffs]
        self.vc_window = tuple(float(v) for v in self.vc_window)
        positive = ("f_ref", "vdd", "c1", "c2", "reset_delay_s", "flag_late_s", "flag_early_s")
        for name in positive:
            if getattr(self, name) <= 0:
                raise PlantError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("icp_lsb_up", "icp_lsb_dn", "r_zero", "jitter_rms_s", "icp_lsb_force"):
            if getattr(self, name) is not None and getattr(self, name) < 0:
                raise PlantError(f"{name} must not be negative, not {getattr(self, name)}")
        if not 0 <= self.vc_lo_valid < self.vc_hi_valid <= self.vdd:
            raise PlantError(f"valid range {self.vc_lo_valid} to {self.vc_hi_valid} V does not fit 0 to vdd")
        if not 0 < self.vlo < self.vmid < self.vhi < self.vdd:
            raise PlantError(f"presets {self.vlo}, {self.vmid}, {self.vhi} V are not in order inside the supply")
        if abs(self.detector_offset_s) >= 0.25 / self.f_ref:
            raise PlantError(f"detector offset {self.detector_offset_s} s is not a timing offset")
        self._validate_table()

    def _validate_table(self):
        """Check the optional tabled curves and prepare their slopes."""
        self._slopes = None
        if not self.table_vc and not self.table_hz:
            return
        vc = self.table_vc
        if not isinstance(vc, (list, tuple)) or len(vc) < 3 or not all(_finite(v) for v in vc) or \
                any(b <= a for a, b in zip(vc, vc[1:])):
            raise PlantError("table_vc must hold three or more rising control voltages")
        if not isinstance(self.table_hz, (list, tuple)) or len(self.table_hz) != 16:
            raise PlantError("table_hz must hold 16 curves, one a band")
        for band, hertz in enumerate(self.table_hz):
            if not isinstance(hertz, (list, tuple)) or len(hertz) != len(vc) or not all(_finite(f) and f > 0 for f in hertz) \
                    or any(b <= a for a, b in zip(hertz, hertz[1:])):
                raise PlantError(f"band {band}: tabled frequencies must be positive and rise with vc")
        self.table_vc = [float(v) for v in vc]
        self.table_hz = [[float(f) for f in hertz] for hertz in self.table_hz]
        self._slopes = [_monotone_slopes(self.table_vc, hertz) for hertz in self.table_hz]

    @staticmethod
    def offset_for_zero(zero_s, reset_delay_s, i_up, i_dn):
        """detector_offset_s that puts the plant's zero net charge at zero_s, the ring edge less the reference.

        A measured zero already holds the pump's mismatch. The plant adds it again through its two
        currents over the reset delay, so that share is taken back out here.
        """
        if i_up <= 0 or i_dn <= 0:
            raise PlantError("both pump currents must be positive")
        if i_up >= i_dn:
            return zero_s + reset_delay_s * (i_up - i_dn) / i_dn
        return zero_s - reset_delay_s * (i_dn - i_up) / i_up

    def frequency(self, band, vc):
        """Ring frequency in Hz, 0.0 for a stopped ring.

        Tabled curves, where given, take the place of the polynomials, with monotone cubic segments
        between their points. Outside the fitted or tabled range the curve goes on straight with the slope at its end, and the ring
        stops where that line reaches zero, since the V-to-I converter has no floor current.
        """
        if self.table_vc:
            return max(_hermite(self.table_vc, self.table_hz[band], self._slopes[band], vc), 0.0)
        coeffs = self.band_coeffs[band]
        if vc < self.vc_lo_valid or vc > self.vc_hi_valid:
            end = self.vc_lo_valid if vc < self.vc_lo_valid else self.vc_hi_valid
            hertz = _horner(coeffs, end) + max(_horner(_derivative(coeffs), end), 0.0) * (vc - end)
        else:
            hertz = _horner(coeffs, vc)
        return max(hertz, 0.0)

    def gain(self, band, vc, step=1e-3):
        """Ring gain in Hz/V at vc."""
        return (self.frequency(band, vc + step) - self.frequency(band, vc - step)) / (2 * step)

    def preset(self, select):
        if select not in PRESET_NAMES:
            raise PlantError(f"preset_sel must be 0, 1 or 2, not {select}")
        return getattr(self, PRESET_NAMES[select])

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise PlantError(f"{path}: cannot read plant parameters: {error}") from error
        if not isinstance(data, dict):
            raise PlantError(f"{path}: plant parameters must be a JSON object")
        known = {item.name for item in fields(cls)}
        unknown = sorted(set(data) - known)
        if unknown:
            raise PlantError(f"{path}: unknown fields {unknown}")
        missing = sorted(item.name for item in fields(cls) if item.name not in data
                         and item.default is field().default and item.default_factory is field().default_factory)
        if missing:
            raise PlantError(f"{path}: missing fields {missing}")
        return cls(**data)

    @classmethod
    def nominal(cls):
        """The landed blocks at tt: the filter's design values, and the other figures typed in from block runs."""
        volts = np.array(RING_VC)
        curve = np.array(RING_GHZ) * 1e9
        codes = sorted(RING_VMID_GHZ)

        # interpolate the period linearly in band code, as the band capacitors load every node
        periods = np.interp(np.arange(16), codes, [1 / RING_VMID_GHZ[code] for code in codes])
        ratio = 1 / periods / RING_VMID_GHZ[RING_BAND]
        shape = np.polyfit(volts, curve, len(volts) - 1)

        # read R, C1 and C2 at rscale = cscale = 1 with the loop bench's reader, appending benches/
        # last, since its model.py would hide this package
        benches = str(ROOT / "benches")
        if benches not in sys.path:
            sys.path.append(benches)
        from loopmodel import filter_values
        r_zero, c1, c2 = filter_values(FILTER_NETLIST.read_text(), {"rscale": 1.0, "cscale": 1.0})

        # The presets, pump, detector and ring jitter are the model bench's at tt on commit dba71e0
        # (schematic block runs), whose band 2 lies within 0.2 % of the tabled curve at vlo, vmid and vhi.
        # force_up's current a code is the same bench's at tt on commit d59a9f9, from its detector run
        # at the 4 ns reference period. All three are halved from those runs, which used a pump with
        # twice the present unit. The flag thresholds are the detector bench's ladder at tt on the
        # sampled flag (schematic).
        return cls(
            f_ref=250e6, vdd=0.70, band_coeffs=[list(shape * r) for r in ratio], vc_lo_valid=0.20, vc_hi_valid=0.45,
            vlo=0.2830, vmid=RING_VMID, vhi=0.3812, vc_window=(0.20, 0.45),
            icp_lsb_up=0.1815e-6, icp_lsb_dn=0.173e-6, icp_lsb_force=0.1505e-6, r_zero=r_zero, c1=c1, c2=c2,
            detector_offset_s=1.73e-12, reset_delay_s=43.5e-12, flag_late_s=33.5e-12, flag_early_s=34.5e-12,
            jitter_rms_s=0.96e-12,
            corner="tt", source="filter design values and the model bench's block runs at tt",
        )


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _horner(coeffs, x):
    total = 0.0
    for c in coeffs:
        total = total * x + c
    return total


def _monotone_slopes(x, y):
    """Fritsch-Carlson slopes, which keep a cubic Hermite curve rising between rising points."""
    secants = [(y[k + 1] - y[k]) / (x[k + 1] - x[k]) for k in range(len(x) - 1)]
    slopes = [secants[0]] + [0.0] * (len(x) - 2) + [secants[-1]]
    for k in range(1, len(x) - 1):
        left, right = secants[k - 1], secants[k]
        h_left, h_right = x[k] - x[k - 1], x[k + 1] - x[k]
        weight_left, weight_right = 2 * h_right + h_left, h_right + 2 * h_left
        slopes[k] = (weight_left + weight_right) / (weight_left / left + weight_right / right)
    return slopes


def _hermite(x, y, slopes, at):
    """Cubic Hermite curve through (x, y), straight beyond its ends."""
    if at <= x[0]:
        return y[0] + slopes[0] * (at - x[0])
    if at >= x[-1]:
        return y[-1] + slopes[-1] * (at - x[-1])
    k = bisect.bisect_right(x, at) - 1
    width = x[k + 1] - x[k]
    u = (at - x[k]) / width
    return ((2 * u ** 3 - 3 * u ** 2 + 1) * y[k] + (u ** 3 - 2 * u ** 2 + u) * width * slopes[k]
            + (-2 * u ** 3 + 3 * u ** 2) * y[k + 1] + (u ** 3 - u ** 2) * width * slopes[k + 1])


def _derivative(coeffs):
    order = len(coeffs) - 1
    return [c * (order - k) for k, c in enumerate(coeffs[:-1])] or [0.0]


class LoopFilter:
    """R in series with C1, C2 across, driven by the pump current.

    The state is the charge on both capacitors and the voltage across R, which relaxes with
    tau = R C1 C2 / (C1 + C2). That is the resistor's kick: a current I lifts vc by about I R.
    """

    def __init__(self, r_zero, c1, c2, vdd):
        self.c1, self.c2, self.vdd = c1, c2, vdd
        self.tau = r_zero * c1 * c2 / (c1 + c2)
        self.vc = 0.0
        self.v_int = 0.0

    def hold(self, level):
        self.vc = self.v_int = level

    def step(self, current, dt):
        """Advance by dt at a constant current; returns the mean vc over the step."""
        ctotal = self.c1 + self.c2
        charge = self.c1 * self.v_int + self.c2 * self.vc
        across = self.vc - self.v_int
        settled = current * self.tau / self.c2
        if self.tau > 0:
            decay = math.exp(-dt / self.tau)
            across_area = settled * dt + (across - settled) * self.tau * (1 - decay)
            across_end = settled + (across - settled) * decay
        else:
            across_area = across_end = 0.0
        mean_vc = (charge + current * dt / 2 + self.c1 * across_area / dt) / ctotal if dt > 0 else self.vc
        charge += current * dt
        self.vc = (charge + self.c1 * across_end) / ctotal
        self.v_int = (charge - self.c2 * across_end) / ctotal

        # clip at the rails, where the pump sources run out of headroom
        if not 0.0 <= self.vc <= self.vdd or not 0.0 <= self.v_int <= self.vdd:
            self.vc = min(max(self.vc, 0.0), self.vdd)
            self.v_int = min(max(self.v_int, 0.0), self.vdd)
            mean_vc = min(max(mean_vc, 0.0), self.vdd)
        return mean_vc


class Plant:
    """The analog MDLL advanced one reference cycle at a time.

    Times inside a cycle are in seconds after that cycle's reference edge. The ring's state is its
    phase (a share of a period since the last p0 rising edge) and the counter's Gray state. The
    detector is judged at the ring's own Nth edge, the p0 edge that the ring would make after the
    last state; the p7 edge that clocks DN comes an eighth of a period before it.
    """

    FB_PHASE = 7 / 8
    SEL_PHASE = 3 / 8
    LATE_INJECTION_PHASE = 1 / 2
    STEP_S = 50e-12

    def __init__(self, params, seed=1, ring_phase=0.0):
        if not isinstance(params, PlantParams):
            raise PlantError("params must be a PlantParams")
        params.validate()
        if not 0.0 <= ring_phase < 1.0:
            raise PlantError(f"ring_phase must lie in [0, 1), not {ring_phase}")
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.filter = LoopFilter(params.r_zero, params.c1, params.c2, params.vdd)
        self.phase = float(ring_phase)
        self.mode = 1
        self.count = int(self.rng.integers(16))
        self.stalled = False
        self.stretch = 1.0
        self.dn_set = None
        self.dn_low = math.inf
        self.dn_reset = math.inf
        self.carried_dn = None
        self.flags = (False, False)

    @property
    def n(self):
        return 12 if self.mode == 0 else 16

    @property
    def gray(self):
        return SEQUENCES[self.mode][self.count]

    @property
    def vc(self):
        return self.filter.vc

    def start_in_lock(self, band, vc, v_int=None, mode=1, error_s=None):
        """Put the plant at a reference edge in lock, the filter at (vc, v_int).

        The ring waits in its last state, and its own Nth edge comes error_s after this reference edge
        (the detector offset, where the loop settles, unless given), so DN is already set.
        """
        self.mode = mode
        self.count = self.n - 1
        error_s = self.params.detector_offset_s if error_s is None else error_s
        hertz = self.params.frequency(band, vc)
        if hertz <= 0:
            raise PlantError(f"band {band} is stopped at {vc} V")
        self.stalled = error_s <= 0
        self.phase = 1.0 if self.stalled else max(1.0 - error_s * hertz, self.FB_PHASE)
        self.dn_set, self.dn_low, self.dn_reset = error_s - self.params.detector_offset_s, math.inf, math.inf
        self.carried_dn = self.dn_set
        self.filter.vc = vc
        self.filter.v_int = vc if v_int is None else v_int

    def _clear_dn(self):
        self.dn_set, self.dn_low, self.dn_reset = None, math.inf, math.inf

    def _dn_on(self, time):
        return self.dn_set is not None and self.dn_set <= time < min(self.dn_low, self.dn_reset)

    def _read_controls(self, ctl):
        missing = [name for name in CONTROLS if name not in ctl]
        if missing:
            raise PlantError(f"controls missing: {missing}")
        values = {}
        for name in CONTROLS:
            value = ctl[name]
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise PlantError(f"control {name} must be an int, not {value!r}")
            values[name] = int(value)
        limits = {"band": 15, "trim": TRIM_CODE_MAX, "preset_sel": 2}
        for name in CONTROLS:
            top = limits.get(name, 1)
            if not 0 <= values[name] <= top:
                raise PlantError(f"control {name} = {values[name]} is outside 0 to {top}")
        return values

    def _set_mode(self, mode):
        if mode == self.mode:
            return
        state = SEQUENCES[self.mode][self.count]
        # step an unused Gray state on to the next state that the new count holds
        while state not in SEQUENCES[mode]:
            state = GRAY_16[(GRAY_16.index(state) + 1) % 16]
        self.mode = mode
        self.count = SEQUENCES[mode].index(state)

    def _p0_edge(self, time, edges, hertz):
        """Count a p0 rising edge and draw the next period's share of the random jitter."""
        edges.append(time)
        self.count = (self.count + 1) % self.n
        self.phase = 0.0
        sigma = self.params.jitter_rms_s / math.sqrt(self.n)
        self.stretch = max(1.0 + self.rng.normal() * sigma * hertz, 0.5) if sigma > 0 and hertz > 0 else 1.0

    def _remember(self, previous_s, hertz):
        """Move the cycle just injected by the injection's memory of the previous detector error.

        The ring's phase starts behind by memory times that error, so every edge of the injected
        cycle, its Nth edge among them, comes that much later.
        """
        shift = self.params.injection_memory * previous_s * hertz
        self.phase = min(max(-shift, -0.5), 0.5)

    def _fb_edge(self, t, rate, pd_en, up_stop, paired_dn, half, period):
        """Set DN on a p7 edge of the last state; returns the new UP end and this cycle's DN time.

        DN is judged at the p0 edge that this p7 edge would make, an eighth of a period later.
        """
        nth = t + (1 - self.FB_PHASE) / rate - self.params.detector_offset_s
        if pd_en and not self._dn_on(t) and (self.dn_set is None or self.dn_set < t):
            self.dn_set = max(nth, t)
            self.dn_low, self.dn_reset = t + 0.5 / rate, math.inf
            if self.dn_set < up_stop:
                up_stop = self.dn_reset = self.dn_set + self.params.reset_delay_s
            if self.dn_set < half:
                paired_dn = self.dn_set if paired_dn is None else paired_dn
            elif self.carried_dn is None:
                self.carried_dn = self.dn_set - period
        return up_stop, paired_dn

    def reference_cycle(self, ctl):
        c = self._read_controls(ctl)
        p = self.params
        period = float(ctl.get("ref_period_s", 1.0 / p.f_ref))
        if not 0.5 / p.f_ref < period < 2.0 / p.f_ref:
            raise PlantError(f"reference period {period} s is not near 1/f_ref")
        half = period / 2
        self._set_mode(c["mode"])
        edges = []
        out = {"edges": edges, "lk_early": False, "lk_late": False, "error_s": None, "up_s": 0.0, "dn_s": 0.0}

        # hold everything off without bias
        if not c["bias_en"]:
            self.filter.hold(0.0)
            self.stalled = False
            self._clear_dn()
            self.carried_dn = None
            out.update(vc=0.0, gray=self.gray, frequency_hz=0.0)
            return out

        band = c["band"]
        preset = p.preset(c["preset_sel"]) if c["preset_en"] else None
        if preset is not None:
            self.filter.hold(preset)
        units = c["trim"] << c["trim_range"]
        i_up = units * p.icp_lsb_up
        i_dn = units * p.icp_lsb_dn
        i_force = (i_up if p.icp_lsb_force is None else units * p.icp_lsb_force) if c["force_up"] else 0.0
        last = self.n - 1
        hertz = p.frequency(band, self.filter.vc)

        # release a stalled ring, or realign one in its last state, on the reference edge
        late_injection = False
        fb_due = math.inf
        if self.stalled:
            self.stalled = False
            self._p0_edge(0.0, edges, hertz)
            if c["inj_en"] and self.carried_dn is not None:
                self._remember(self.carried_dn + p.detector_offset_s, hertz)
        elif c["inj_en"] and self.count == last and hertz > 0:
            if self.phase >= self.SEL_PHASE:
                # the wave already launched still reaches p7, so DN fires for this cycle
                own = (1.0 - self.phase) / hertz * self.stretch
                if self.phase < self.FB_PHASE:
                    fb_due = (self.FB_PHASE - self.phase) / hertz * self.stretch
                self._p0_edge(0.0, edges, hertz)
                self._remember(own, hertz)
            else:
                late_injection = True

        # set UP on the reference edge, reset both once both are set
        pd_en = bool(c["pd_en"])
        if not pd_en:
            self._clear_dn()
            self.carried_dn = None
        paired_dn, self.carried_dn = self.carried_dn, None
        up_stop = half if pd_en else 0.0
        if pd_en and self.dn_set is not None and self.dn_set < half and self.dn_set < self.dn_low:
            up_stop = self.dn_reset = min(self.dn_reset, max(self.dn_set, 0.0) + p.reset_delay_s)

        t = 0.0
        while t < period - 1e-18:
            up = t < up_stop
            down = self._dn_on(t)
            current = 0.0 if preset is not None else i_force + (i_up if up else 0.0) - (i_dn if down else 0.0)

            # step to the next flop change, or by STEP_S while vc moves
            horizon = period
            for moment in (up_stop, self.dn_low, self.dn_reset, self.dn_set if self.dn_set is not None else math.inf, fb_due):
                if t < moment < horizon:
                    horizon = moment
            if current != 0.0 or abs(self.filter.vc - self.filter.v_int) > 1e-7:
                horizon = min(horizon, t + self.STEP_S)
            dt = horizon - t

            # find the ring's next mark
            mark = kind = None
            if not self.stalled:
                if late_injection and c["inj_en"] and t < half:
                    mark, kind = self.LATE_INJECTION_PHASE, "inject"
                elif self.count == last and self.phase < self.FB_PHASE:
                    mark, kind = self.FB_PHASE, "fb"
                else:
                    mark, kind = 1.0, "edge"
                saved = (self.filter.vc, self.filter.v_int)
                rate = p.frequency(band, self.filter.step(current, dt)) / self.stretch
                self.filter.vc, self.filter.v_int = saved
                if rate > 0 and (mark - self.phase) / rate < dt:
                    dt = max((mark - self.phase) / rate, 0.0)
                else:
                    mark = None

            mean_vc = self.filter.step(current, dt)
            rate = p.frequency(band, mean_vc) / self.stretch
            out["up_s"] += dt if up else 0.0
            out["dn_s"] += dt if down else 0.0
            t += dt
            if t >= fb_due:
                fb_due = math.inf
                up_stop, paired_dn = self._fb_edge(t, max(rate, 1.0), pd_en, up_stop, paired_dn, half, period)
            if self.stalled:
                continue
            if mark is None:
                self.phase += rate * dt
                continue

            self.phase = mark
            if kind == "inject":
                late_injection = False
                own = (1.0 - self.LATE_INJECTION_PHASE) / rate + t
                self._p0_edge(t, edges, rate)
                self._remember(own, rate)
            elif kind == "fb":
                up_stop, paired_dn = self._fb_edge(t, rate, pd_en, up_stop, paired_dn, half, period)
            elif self.count == last and c["inj_en"]:
                # the multiplexer passes the reference, so the ring waits for it
                self.stalled = True
                self.dn_low = math.inf
            else:
                self._p0_edge(t, edges, rate)

        # move the detector's times into the next cycle
        if preset is not None:
            self.filter.hold(preset)
        if self.dn_set is not None:
            if min(self.dn_low, self.dn_reset) <= period:
                self._clear_dn()
            else:
                self.dn_set -= period
                self.dn_low -= period

        # Judge this reference edge. Each comparison writes both flags, one without DN writes neither, and
        # pd_en low clears them. A DN that u7 cleared before the reference edge still pairs here, where the
        # circuit makes no comparison.
        if not pd_en:
            self.flags = (False, False)
        elif paired_dn is not None:
            out["error_s"] = paired_dn + p.detector_offset_s
            self.flags = (out["error_s"] < -p.flag_early_s, out["error_s"] > p.flag_late_s)
        out["lk_early"], out["lk_late"] = self.flags
        out.update(vc=self.filter.vc, gray=self.gray, frequency_hz=p.frequency(band, self.filter.vc))
        return out
