"""Yield model of the otp128 read: bitline differential, read errors and margin flags against fuse resistance."""
import dataclasses
import json
import math
import pathlib

import numpy

BOLTZMANN = 1.380649e-23
DEFAULT_STEP_S = 10e-12
SIGMA_NODES = 48


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Parameters:
    corner: str
    vdd: float
    temp_c: float
    resistances_ohm: list
    bitline_grid_v: list
    select_grid_v: list
    fuse_current_a: list
    unbroken_current_a: list
    idle_current_a: list
    idle_unbroken_current_a: list
    iso_grid_v: list
    iso_current_a: list
    iso_current_blb_a: list
    cap_grid_v: list
    bitline_cap_f: list
    sense_cap_f: list
    coupling: float
    time_s: list
    select_line_v: list
    t_preb_s: float
    t_se_s: float
    fg_ohm: float
    idle_rows: int
    select_sigma_v: float
    offset_mean_v: float
    offset_sigma_v: float
    noise_v: float
    imbalance0_v: float
    imbalance1_v: float
    repeat_shift0_v: float
    repeat_shift1_v: float


def load(path):
    """Parameters from a model.json (its 'parameters' key) or a bare parameter file."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if isinstance(data, dict) and "parameters" in data:
        data = data["parameters"]
    return from_dict(data, str(path))


def from_dict(data, source="parameters"):
    if not isinstance(data, dict):
        raise ModelError(f"{source}: not a table of parameters")
    names = [field.name for field in dataclasses.fields(Parameters)]
    missing = [name for name in names if name not in data]
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    parameters = Parameters(**{name: data[name] for name in names})
    check(parameters, source)
    return parameters


def check(parameters, source="parameters"):
    """Shapes and signs that the equations rely on."""
    def array(name, dimensions):
        try:
            values = numpy.asarray(getattr(parameters, name), dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{source}: {name} is not numeric") from None
        if values.ndim != dimensions or not numpy.all(numpy.isfinite(values)):
            raise ModelError(f"{source}: {name} must be a finite {dimensions}-D table")
        return values

    resistances = array("resistances_ohm", 1)
    bitline = array("bitline_grid_v", 1)
    select = array("select_grid_v", 1)
    iso = array("iso_grid_v", 1)
    cap = array("cap_grid_v", 1)
    time = array("time_s", 1)
    for name, grid in (("resistances_ohm", resistances), ("bitline_grid_v", bitline), ("select_grid_v", select),
                       ("iso_grid_v", iso), ("cap_grid_v", cap), ("time_s", time)):
        if len(grid) < 2 or numpy.any(numpy.diff(grid) <= 0):
            raise ModelError(f"{source}: {name} must rise")
    shapes = {
        "fuse_current_a": (len(resistances), len(select), len(bitline)),
        "unbroken_current_a": (len(select), len(bitline)),
        "idle_current_a": (len(bitline),),
        "idle_unbroken_current_a": (len(bitline),),
        "iso_current_a": (len(iso), len(iso)),
        "iso_current_blb_a": (len(iso), len(iso)),
        "bitline_cap_f": (len(cap),),
        "sense_cap_f": (len(cap),),
        "select_line_v": (len(time),),
    }
    for name, shape in shapes.items():
        if array(name, len(shape)).shape != shape:
            raise ModelError(f"{source}: {name} has the wrong shape, expected {shape}")
    if numpy.any(array("bitline_cap_f", 1) <= 0) or numpy.any(array("sense_cap_f", 1) <= 0):
        raise ModelError(f"{source}: capacitances must be positive")
    if not 0 <= parameters.coupling < 0.5:
        raise ModelError(f"{source}: coupling must lie between 0 and 0.5")
    for name in ("vdd", "t_preb_s", "t_se_s", "fg_ohm", "select_sigma_v", "offset_mean_v", "offset_sigma_v",
                 "noise_v", "imbalance0_v", "imbalance1_v", "temp_c", "coupling", "repeat_shift0_v",
                 "repeat_shift1_v"):
        value = getattr(parameters, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{source}: {name} must be a number")
    if parameters.vdd <= 0 or parameters.t_se_s <= parameters.t_preb_s or parameters.fg_ohm < 0:
        raise ModelError(f"{source}: vdd, the sense window or fg_ohm is out of range")
    if min(parameters.offset_sigma_v, parameters.noise_v, parameters.select_sigma_v) < 0:
        raise ModelError(f"{source}: a sigma is negative")
    if not isinstance(parameters.idle_rows, int) or parameters.idle_rows < 0:
        raise ModelError(f"{source}: idle_rows must be a count")


def to_dict(parameters):
    return dataclasses.asdict(parameters)


def ramp_voltage(current_a, time_s, capacitance_f):
    """Voltage that a constant current moves a capacitor in a given time."""
    return current_a * time_s / capacitance_f


def normal_tail(x):
    """Probability that a standard normal variable exceeds x."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


# table look-ups

def _bilinear(table, x_grid, y_grid, x, y):
    """table[i][j] at x_grid[i], y_grid[j], clamped to the grid."""
    x = numpy.clip(x, x_grid[0], x_grid[-1])
    y = numpy.clip(y, y_grid[0], y_grid[-1])
    i = numpy.clip(numpy.searchsorted(x_grid, x) - 1, 0, len(x_grid) - 2)
    j = numpy.clip(numpy.searchsorted(y_grid, y) - 1, 0, len(y_grid) - 2)
    u = (x - x_grid[i]) / (x_grid[i + 1] - x_grid[i])
    v = (y - y_grid[j]) / (y_grid[j + 1] - y_grid[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


class _Tables:
    def __init__(self, parameters):
        p = parameters
        self.bitline = numpy.asarray(p.bitline_grid_v, float)
        self.select = numpy.asarray(p.select_grid_v, float)
        self.resistances = numpy.asarray(p.resistances_ohm, float)
        self.fuse = numpy.asarray(p.fuse_current_a, float)
        self.unbroken = numpy.asarray(p.unbroken_current_a, float)
        self.idle = numpy.asarray(p.idle_current_a, float)
        self.idle_unbroken = numpy.asarray(p.idle_unbroken_current_a, float)
        self.iso_grid = numpy.asarray(p.iso_grid_v, float)
        self.iso = numpy.asarray(p.iso_current_a, float)
        self.iso_blb = numpy.asarray(p.iso_current_blb_a, float)
        self.cap_grid = numpy.asarray(p.cap_grid_v, float)
        self.bitline_cap = numpy.asarray(p.bitline_cap_f, float)
        self.sense_cap = numpy.asarray(p.sense_cap_f, float)
        self.time = numpy.asarray(p.time_s, float)
        self.select_line = numpy.asarray(p.select_line_v, float)

    def fuse_tables(self, r_ohm):
        """Fuse-path current tables at each resistance, interpolated in log R against log I R."""
        log_r = numpy.log(self.resistances)
        target = numpy.log(numpy.clip(r_ohm, self.resistances[0], self.resistances[-1]))
        k = numpy.clip(numpy.searchsorted(log_r, target) - 1, 0, len(log_r) - 2)
        weight = ((target - log_r[k]) / (log_r[k + 1] - log_r[k]))[:, None, None]
        # I R is the fuse node voltage, which changes slowly with R, so it interpolates well
        low = self.fuse[k] * self.resistances[k][:, None, None]
        high = self.fuse[k + 1] * self.resistances[k + 1][:, None, None]
        return ((1 - weight) * low + weight * high) / r_ohm[:, None, None]

    def fuse_current(self, tables, v_select, v_bitline):
        count = tables.shape[0]
        x = numpy.clip(v_select, self.select[0], self.select[-1])
        y = numpy.clip(v_bitline, self.bitline[0], self.bitline[-1])
        i = numpy.clip(numpy.searchsorted(self.select, x) - 1, 0, len(self.select) - 2)
        j = numpy.clip(numpy.searchsorted(self.bitline, y) - 1, 0, len(self.bitline) - 2)
        u = (x - self.select[i]) / (self.select[i + 1] - self.select[i])
        v = (y - self.bitline[j]) / (self.bitline[j + 1] - self.bitline[j])
        rows = numpy.arange(count)
        return ((1 - u) * (1 - v) * tables[rows, i, j] + u * (1 - v) * tables[rows, i + 1, j]
                + (1 - u) * v * tables[rows, i, j + 1] + u * v * tables[rows, i + 1, j + 1])


def develop(parameters, r_ohm, select_shift_v=0.0, step_s=DEFAULT_STEP_S):
    """Bitline and sense-node voltages at sense enable for a bit broken on BL.

    BL carries the programmed fuse of the read row and the idle rows' unbroken
    sides. BLB carries the read row's unbroken side and the idle rows' broken
    fuses with their selects off. Each bitline reaches its sense node through
    the isolation gate, and the fuse current lifts FG through its pull-down,
    which is taken off the select's gate and drain alike.
    """
    p = parameters
    t = _Tables(p)
    r_ohm = numpy.atleast_1d(numpy.asarray(r_ohm, dtype=float))
    if numpy.any(r_ohm <= 0):
        raise ModelError("fuse resistance must be positive")
    tables = t.fuse_tables(r_ohm)

    # the step is kept well under the isolation gate's RC so the explicit update stays stable
    slope = numpy.max(numpy.abs(numpy.diff(t.iso, axis=0))) / numpy.min(numpy.diff(t.iso_grid))
    tau = min(numpy.min(t.sense_cap), numpy.min(t.bitline_cap)) / max(slope, 1e-12)
    step = min(step_s, 0.2 * tau)
    count = max(1, int(math.ceil((p.t_se_s - p.t_preb_s) / step)))
    step = (p.t_se_s - p.t_preb_s) / count

    v_bl = numpy.full(r_ohm.shape, float(p.vdd))
    v_sbl = v_bl.copy()
    v_blb = v_bl.copy()
    v_sblb = v_bl.copy()
    v_fg = numpy.zeros(r_ohm.shape)
    for n in range(count):
        now = p.t_preb_s + (n + 0.5) * step
        v_sl = numpy.interp(now, t.time, t.select_line) + select_shift_v

        fuse = t.fuse_current(tables, numpy.full(r_ohm.shape, v_sl) - v_fg, v_bl - v_fg)
        unbroken = _bilinear(t.unbroken, t.select, t.bitline, numpy.full(r_ohm.shape, v_sl) - v_fg, v_blb - v_fg)
        leak_bl = p.idle_rows * numpy.interp(v_bl, t.bitline, t.idle_unbroken)
        leak_blb = p.idle_rows * numpy.interp(v_blb, t.bitline, t.idle)
        iso_bl = _bilinear(t.iso, t.iso_grid, t.iso_grid, v_sbl, v_bl)
        iso_blb = _bilinear(t.iso_blb, t.iso_grid, t.iso_grid, v_sblb, v_blb)

        d_bl = step * (iso_bl - fuse - leak_bl) / numpy.interp(v_bl, t.cap_grid, t.bitline_cap)
        d_sbl = -step * iso_bl / numpy.interp(v_sbl, t.cap_grid, t.sense_cap)
        d_blb = step * (iso_blb - unbroken - leak_blb) / numpy.interp(v_blb, t.cap_grid, t.bitline_cap)
        d_sblb = -step * iso_blb / numpy.interp(v_sblb, t.cap_grid, t.sense_cap)

        # each side follows the other's swing through the wiring between them
        k = p.coupling
        v_bl, v_blb = v_bl + d_bl + k * d_blb, v_blb + d_blb + k * d_bl
        v_sbl, v_sblb = v_sbl + d_sbl + k * d_sblb, v_sblb + d_sblb + k * d_sbl
        v_fg = p.fg_ohm * (fuse + unbroken)
    return {"bl": v_bl, "sbl": v_sbl, "blb": v_blb, "sblb": v_sblb, "fg": v_fg}


def bitline_differential(parameters, r_ohm, select_shift_v=0.0):
    """dV = v(sblb) - v(sbl) at sense enable, in volts, for a bit broken on BL."""
    nodes = develop(parameters, r_ohm, select_shift_v)
    dv = nodes["sblb"] - nodes["sbl"]
    return float(dv[0]) if numpy.ndim(r_ohm) == 0 else dv


def cell_sigma(parameters, r_ohm):
    """Spread of dV from the select transistor's threshold mismatch, in volts.

    A threshold shift of the select is the same as an opposite shift of its gate,
    so the sensitivity is taken from the select-line table itself.
    """
    shift = parameters.select_sigma_v
    if shift == 0:
        return numpy.zeros(numpy.shape(numpy.atleast_1d(r_ohm)))
    high = bitline_differential(parameters, numpy.atleast_1d(r_ohm), shift)
    low = bitline_differential(parameters, numpy.atleast_1d(r_ohm), -shift)
    return numpy.abs(high - low) / 2


def _shared_sigma(parameters, r_ohm):
    return numpy.sqrt(parameters.offset_sigma_v ** 2 + cell_sigma(parameters, r_ohm) ** 2)


def read_error_rate(parameters, r_ohm, side=None):
    """Probability that a normal read returns the wrong value for a bit of resistance r_ohm.

    The latch reads 1 when v(sblb) - v(sbl) exceeds its offset. A bit broken on
    BL has the differential +dV and one broken on BLB has -dV; with side None the
    two are averaged, as for random data.
    """
    r = numpy.atleast_1d(numpy.asarray(r_ohm, dtype=float))
    dv = bitline_differential(parameters, r)
    sigma = numpy.sqrt(_shared_sigma(parameters, r) ** 2 + parameters.noise_v ** 2)
    margins = {"bl": dv - parameters.offset_mean_v, "blb": dv + parameters.offset_mean_v}
    rates = {name: numpy.array([normal_tail(m / s) if s > 0 else float(m <= 0) for m, s in zip(margin, sigma)])
             for name, margin in margins.items()}
    result = rates[side] if side else (rates["bl"] + rates["blb"]) / 2
    return float(result[0]) if numpy.ndim(r_ohm) == 0 else result


def _read_one(level, noise):
    """Probability that a read with a mean decision level reads 1, noise alone left."""
    if noise == 0:
        return (level > 0).astype(float)
    return 0.5 * numpy.vectorize(math.erfc)(-level / (noise * math.sqrt(2.0)))


def flag_rate(parameters, r_ohm, side=None):
    """Probability that margin mode flags a bit of resistance r_ohm, read in the documented order.

    A plain read comes first, so the MPOL=0 read follows one read of the row and the
    MPOL=1 read follows two, and each has a larger differential than a first read by
    repeat_shift0 and repeat_shift1. Each margin read adds a kick: MPOL=0 lowers SBLB
    by imbalance0 and MPOL=1 lowers SBL by imbalance1. A bit is flagged when its two
    reads disagree. The offset and the cell's mismatch are shared by both reads and
    integrated out, while each read draws its own noise.
    """
    p = parameters
    r = numpy.atleast_1d(numpy.asarray(r_ohm, dtype=float))
    dv = bitline_differential(p, r)
    shared = _shared_sigma(p, r)
    nodes, weights = numpy.polynomial.hermite_e.hermegauss(SIGMA_NODES)
    weights = weights / weights.sum()
    rates = {}
    for name, sign in (("bl", 1.0), ("blb", -1.0)):
        result = numpy.zeros(r.shape)
        for x, w in zip(nodes, weights):
            common = -p.offset_mean_v - shared * x
            one0 = _read_one(sign * (dv + p.repeat_shift0_v) + common - p.imbalance0_v, p.noise_v)
            one1 = _read_one(sign * (dv + p.repeat_shift1_v) + common + p.imbalance1_v, p.noise_v)
            result += w * (one0 * (1 - one1) + one1 * (1 - one0))
        rates[name] = result
    result = rates[side] if side else (rates["bl"] + rates["blb"]) / 2
    return float(result[0]) if numpy.ndim(r_ohm) == 0 else result


def false_flag_rate(parameters, r_ohm):
    return flag_rate(parameters, r_ohm)


def missed_flag_rate(parameters, r_ohm):
    return 1.0 - flag_rate(parameters, r_ohm)


def ktc_noise(capacitance_f, temp_c):
    """rms kT/C noise left on one capacitor, in volts."""
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance_f)


def threshold_ohm(parameters, low=100e3, high=20e6, points=80):
    """Fuse resistance at which margin mode flags half of the bits, interpolated in log R."""
    resistances = numpy.geomspace(low, high, points)
    flags = flag_rate(parameters, resistances)
    above = numpy.nonzero(flags >= 0.5)[0]
    if len(above) == 0 or above[0] == 0:
        raise ModelError("the flag threshold lies outside 100 kOhm to 20 MOhm")
    k = above[0]
    share = (0.5 - flags[k - 1]) / (flags[k] - flags[k - 1])
    return float(numpy.exp(numpy.log(resistances[k - 1]) + share * numpy.log(resistances[k] / resistances[k - 1])))


def report(path, points=20):
    parameters = load(path)
    resistances = [100e3 * 20 ** (k / (points - 1)) for k in range(points)]
    dv = bitline_differential(parameters, resistances)
    errors = read_error_rate(parameters, resistances)
    flags = flag_rate(parameters, resistances)
    lines = [f"{parameters.corner}: offset sigma {parameters.offset_sigma_v * 1e3:.2f} mV, "
             f"noise {parameters.noise_v * 1e3:.2f} mV, imbalance {parameters.imbalance0_v * 1e3:.1f} and "
             f"{parameters.imbalance1_v * 1e3:.1f} mV, half flagged at {threshold_ohm(parameters) / 1e3:.0f} kOhm",
             f"{'R (kOhm)':>9} {'dV (mV)':>8} {'read error':>11} {'flagged':>11} {'passed':>11}"]
    for r, v, e, f in zip(resistances, dv, errors, flags):
        lines.append(f"{r / 1e3:9.0f} {v * 1e3:8.1f} {e:11.3e} {f:11.3e} {1 - f:11.3e}")
    return "\n".join(lines)


if __name__ == "__main__":
    import sys
    if len(sys.argv) < 2:
        print("usage: otp_model.py MODEL_JSON...", file=sys.stderr)
        sys.exit(2)
    try:
        for name in sys.argv[1:]:
            print(report(name))
    except ModelError as error:
        print(f"otp_model: {error}", file=sys.stderr)
        sys.exit(1)
