import json
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FULL_SCALE = 20e-6
GRID = [1e-6, 2e-6, 5e-6, 10e-6]
IW = 5e-6
CODES = range(32)
MID_CODE = 16
STEP = 1 / 192  # one trim code as a fraction of Iz


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN / CHARGE * (temp_c + 273.15)


def trim_gain(code):
    return (176 + code) / 192


# LOOP DEVICE LAW
@dataclass
class Device:
    """EKV interpolation with a degradation polynomial in the overdrive, source tied to bulk, diode-connected.

    I = 2 n beta Ut^2 F^2 / (1 + theta V + theta2 V^2), V = 2 n Ut F, F = ln(1 + exp((VSG - VT) / (2 n Ut)))
    """

    vt: float
    n: float
    beta: float
    theta: float
    ut: float
    theta2: float = 0.0

    def current(self, vsg):
        slope = 2 * self.n * self.ut
        f = np.logaddexp(0.0, (np.asarray(vsg, dtype=float) - self.vt) / slope)
        overdrive = slope * f
        return 2 * self.n * self.beta * self.ut**2 * f**2 / (1 + self.theta * overdrive + self.theta2 * overdrive**2)

    def vsg(self, current):
        # inverse of current(): a quadratic in F, then the EKV log
        current = np.asarray(current, dtype=float)
        if np.any(current <= 0):
            raise ModelError("loop device current must be positive")
        slope = 2 * self.n * self.ut
        a = 2 * self.n * self.beta * self.ut**2 - current * self.theta2 * slope**2
        if np.any(a <= 0):
            raise ModelError("loop device current beyond the fitted law")
        b = self.theta * slope * current
        f = (b + np.sqrt(b**2 + 4 * a * current)) / (2 * a)
        return self.vt + slope * (f + np.log(-np.expm1(-f)))


@dataclass
class SquareLaw:
    """Strong-inversion limit, I = beta/2 (VSG - VT)^2."""

    beta: float
    vt: float

    def current(self, vsg):
        overdrive = np.maximum(np.asarray(vsg, dtype=float) - self.vt, 0.0)
        return self.beta / 2 * overdrive**2

    def vsg(self, current):
        return self.vt + np.sqrt(2 * np.asarray(current, dtype=float) / self.beta)


def fit_device(current, vsg, ut):
    """VT, n, beta, theta and theta2 of VSG(I) of a diode-connected device, by least squares."""
    current = np.asarray(current, dtype=float)
    vsg = np.asarray(vsg, dtype=float)
    if current.size < 6 or current.size != vsg.size:
        raise ModelError("sweep too short for a fit")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(vsg))) or np.any(current <= 0):
        raise ModelError("sweep holds non-finite or non-positive values")

    # log(beta) keeps beta positive; the residual is in volts and turns large where the
    # inverse has no root, so the solver steps back
    def unpack(p):
        return Device(vt=p[0], n=p[1], beta=math.exp(p[2]), theta=p[3], ut=ut, theta2=p[4])

    def residual(p):
        try:
            return unpack(p).vsg(current) - vsg
        except ModelError:
            return np.full(current.size, 1.0)

    start = [float(vsg.min()) - 0.1, 1.3, math.log(20e-6), 0.0, 0.0]
    result = least_squares(residual, start, bounds=([-1.0, 0.5, math.log(1e-7), -5.0, -5.0], [2.0, 4.0, math.log(1e-2), 5.0, 5.0]),
                           x_scale=[0.1, 0.1, 1.0, 0.1, 0.1], xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=4000)
    if result.status <= 0:
        raise ModelError(f"device fit: {result.message}")
    return unpack(result.x), math.sqrt(float(np.mean(result.fun**2)))


# DRAIN-VOLTAGE TABLES
def _interpolate_log(axis, value):
    """Index and weight of value on a sorted axis, linear in log, held at the ends."""
    logs = np.log(axis)
    x = math.log(min(max(value, axis[0]), axis[-1]))
    k = int(np.clip(np.searchsorted(logs, x) - 1, 0, len(axis) - 2))
    return k, (x - logs[k]) / (logs[k + 1] - logs[k])


VOLT_STEP = 2.5e-3       # resampled drain-voltage step of the tables
LOG_STEP = math.log(10) / 64  # resampled current step, 64 a decade


def _resample(axis, values, points, along):
    """Monotone cubic through the measured points, on an even grid of the given count."""
    even = np.linspace(axis[0], axis[-1], points)
    return even, PchipInterpolator(axis, values, axis=along)(even)


def _even_lookup(axis, value):
    """Index and weight of value on an evenly spaced axis, held at the ends."""
    position = (min(max(value, axis[0]), axis[-1]) - axis[0]) / (axis[1] - axis[0])
    k = min(int(position), len(axis) - 2)
    return k, position - k


@dataclass
class DrainTable:
    """Current of a copy over that of its reference at equal gate voltage, against the copy's drain voltage.

    One row per reference current; the reference is a diode (drain at gate) for the loop
    devices and nfet units, so a leg's gain is ratio(V_copy) / ratio(V_reference).
    The legs sit on the knee, where the ratio bends between the measured 25 mV steps, so
    the table is resampled once by monotone cubics in voltage and log current."""

    currents: np.ndarray
    voltages: np.ndarray
    ratio: np.ndarray
    _fine: tuple = field(default=None, repr=False)

    def _resampled(self):
        if self._fine is None:
            logs = np.log(np.asarray(self.currents, dtype=float))
            volts, rows = _resample(np.asarray(self.voltages, dtype=float), np.asarray(self.ratio, dtype=float),
                                    1 + math.ceil((self.voltages[-1] - self.voltages[0]) / VOLT_STEP), 1)
            if len(logs) < 2:
                raise ModelError("a drain-voltage table needs two currents")
            logs, grid = _resample(logs, rows, 1 + math.ceil((logs[-1] - logs[0]) / LOG_STEP), 0)
            self._fine = (logs, volts, grid)
        return self._fine

    def ratio_at(self, current, voltage):
        logs, volts, grid = self._resampled()
        i, u = _even_lookup(logs, math.log(current))
        j, w = _even_lookup(volts, voltage)
        return ((1 - u) * ((1 - w) * grid[i, j] + w * grid[i, j + 1])
                + u * ((1 - w) * grid[i + 1, j] + w * grid[i + 1, j + 1]))

    def gain(self, current, v_copy, v_reference):
        return self.ratio_at(current, v_copy) / self.ratio_at(current, v_reference)


@dataclass
class SinkTable:
    """Standing-current sink from the bias block against its drain voltage."""

    voltages: np.ndarray
    currents: np.ndarray
    _fine: tuple = field(default=None, repr=False)

    def current(self, voltage):
        if self._fine is None:
            voltages = np.asarray(self.voltages, dtype=float)
            self._fine = _resample(voltages, np.asarray(self.currents, dtype=float),
                                   1 + math.ceil((voltages[-1] - voltages[0]) / VOLT_STEP), 0)
        volts, currents = self._fine
        j, w = _even_lookup(volts, voltage)
        return float((1 - w) * currents[j] + w * currents[j + 1])


@dataclass
class NodeMap:
    """Node voltages of a block run over a grid of two input currents, linear in log current."""

    first: np.ndarray
    second: np.ndarray
    voltages: dict
    _interpolators: dict = field(default_factory=dict, repr=False)
    _cache: dict = field(default_factory=dict, repr=False)

    def at(self, first, second):
        key = (first, second)
        if key in self._cache:
            return self._cache[key]
        point = [math.log(min(max(first, self.first[0]), self.first[-1])),
                 math.log(min(max(second, self.second[0]), self.second[-1]))]
        if not self._interpolators:
            axes = (np.log(self.first), np.log(self.second))
            self._interpolators = {name: RegularGridInterpolator(axes, np.asarray(grid)) for name, grid in self.voltages.items()}
        if len(self._cache) > 4096:
            self._cache.clear()
        self._cache[key] = {name: float(table(point)[0]) for name, table in self._interpolators.items()}
        return self._cache[key]


# LOOP DEVICE WITH DRAIN VOLTAGE
def loop_vsg(device, clm, current, vsd, threshold_shift=0.0):
    """VSG of a loop device carrying current at a source-drain voltage vsd.

    The law is fitted on a diode, so the current is first brought back to what the
    device would carry with its drain at its gate."""
    if vsd is None:
        return float(device.vsg(current)) + threshold_shift
    diode = float(device.vsg(current))
    for _ in range(3):
        equivalent = current / clm.gain(current, vsd, diode)
        diode = float(device.vsg(equivalent))
    return diode + threshold_shift


def _offset(offsets, name):
    return 0.0 if offsets is None else offsets.get(name, 0.0)


def _leg(offsets, name):
    return 1.0 + _offset(offsets, name)


# GEOMETRIC-MEAN LOOP
@dataclass
class GeometricMean:
    device: object
    clm: DrainTable | None
    unit: DrainTable | None       # nfet 8/4, units of the Y input mirror
    generator: DrainTable | None  # nfet 8/2, the Iz generator
    sink: SinkTable | None
    nodes: NodeMap | None
    standing: float = 1.4e-6
    offset_voltage: float = 0.0
    x_unit: DrainTable | None = None  # nfet 12/6, units of the X input mirror

    def _voltages(self, ix, iy):
        return None if self.nodes is None else self.nodes.at(ix, iy)

    def branches(self, ix, iy, izd, offsets=None):
        """Currents of the X, diode (4), Y and M3 loop devices, with the Iz diode carrying izd.

        Every leg of a sum node sits at the source of that node's cascode, and every
        copy is taken against its diode at the diode's own cascode source."""
        v = self._voltages(ix, iy)

        def sink(node, name):
            standing = self.standing if self.sink is None else self.sink.current(v[node])
            return standing * _leg(offsets, name)

        def copy(current, units, node, reference, name):
            table = self.x_unit if reference == "xmc" else self.unit
            gain = 1.0 if table is None else table.gain(current / 4, v[node], v[reference])
            return current * units / 4 * gain * _leg(offsets, name)

        def half(node, name):
            gain = 1.0 if self.generator is None else self.generator.gain(izd, v[node], v["gzd"])
            return izd * gain * _leg(offsets, name)

        i_x = copy(ix, 4, "xoc", "xmc", "gm_x_in") + sink("xoc", "gm_sink_x")
        i_y = copy(iy, 4, "yoc", "ymc", "gm_y_in") + sink("yoc", "gm_sink_y")
        i_4 = (sink("ggk", "gm_sink_g") + copy(ix, 1, "ggk", "xmc", "gm_qx_g") + copy(iy, 1, "ggk", "ymc", "gm_qy_g")
               + half("ggk", "gm_z_g") + _offset(offsets, "gm_add_4"))
        i_3 = (sink("gzd", "gm_sink_3") + copy(ix, 1, "gzd", "xmc", "gm_qx_3") + copy(iy, 1, "gzd", "ymc", "gm_qy_3") + izd
               + _offset(offsets, "gm_add_3"))
        return i_x, i_4, i_y, i_3, v

    def loop_error(self, ix, iy, izd, offsets=None):
        i_x, i_4, i_y, i_3, v = self.branches(ix, iy, izd, offsets)
        if min(i_x, i_4, i_y, i_3) < 0:
            raise ModelError("a geometric-mean loop device carries a negative current")
        vsd = (lambda a, b: None) if v is None else (lambda a, b: v[a] - v[b])
        return (loop_vsg(self.device, self.clm, i_x, vsd("gp", "gdx"), _offset(offsets, "gm_vt_x"))
                - loop_vsg(self.device, self.clm, i_4, None, _offset(offsets, "gm_vt_4"))
                + loop_vsg(self.device, self.clm, i_y, vsd("gq", "gdy"), _offset(offsets, "gm_vt_y"))
                - loop_vsg(self.device, self.clm, i_3, vsd("gq", "gd3"), _offset(offsets, "gm_vt_3"))
                + self.offset_voltage)

    def solve(self, ix, iy, offsets=None):
        """Iz out of the loop for input currents ix and iy."""
        low, high = 1e-12, 2.5 * max(ix, iy)
        izd = brentq(lambda z: self.loop_error(ix, iy, z, offsets), low, high, xtol=1e-16, rtol=1e-12)
        v = self._voltages(ix, iy)
        gain = 1.0 if self.generator is None else self.generator.gain(izd, v["gzc"], v["gzd"])
        return 2 * izd * gain * _leg(offsets, "gm_z_out")


# SQUARER/DIVIDER LOOP
@dataclass
class SquarerDivider:
    device: object
    clm: DrainTable | None
    unit: DrainTable | None       # nfet 8/4, scaled-Iz units
    generator: DrainTable | None  # nfet 4/2, the output generator
    sink: SinkTable | None
    nodes: NodeMap | None
    standing: float = 1.0e-6
    offset_voltage: float = 0.0
    w_unit: DrainTable | None = None  # nfet 16/8, W mirror units

    def _voltages(self, iw, iaz):
        return None if self.nodes is None else self.nodes.at(iw, iaz)

    def branches(self, iw, iaz, my, offsets=None):
        """Currents of the X, diode (4), Y and M3 loop devices; iaz is the AZ current, my the output diode's."""
        v = self._voltages(iw, iaz)

        def sink(node, name):
            standing = self.standing if self.sink is None else self.sink.current(v[node])
            return standing * _leg(offsets, name)

        def scaled(node, name):
            gain = 1.0 if self.unit is None else self.unit.gain(max(iaz, 1e-9) / 4, v[node], v["sac"])
            return iaz / 4 * gain * _leg(offsets, name)

        def output(node, name):
            gain = 1.0 if self.generator is None else self.generator.gain(max(my, 1e-9) / 4, v[node], v["soc"])
            return my / 4 * gain * _leg(offsets, name)

        def eighths(units, node, name):
            gain = 1.0 if self.w_unit is None else self.w_unit.gain(iw / 8, v[node], v["wmc"])
            return iw * units / 8 * gain * _leg(offsets, name)

        i_x = eighths(4, "whc", "sd_w_half") + sink("whc", "sd_sink_x")
        i_y = my + sink("soc", "sd_sink_y")
        i_4 = (sink("sgk", "sd_sink_g") + scaled("sgk", "sd_az_g") + output("sgk", "sd_out_g") + eighths(1, "sgk", "sd_w_g")
               + _offset(offsets, "sd_add_4"))
        i_3 = (sink("s3k", "sd_sink_3") + scaled("s3k", "sd_az_3") + output("s3k", "sd_out_3") + eighths(1, "s3k", "sd_w_3")
               + _offset(offsets, "sd_add_3"))
        return i_x, i_4, i_y, i_3, v

    def loop_error(self, iw, iaz, my, offsets=None):
        i_x, i_4, i_y, i_3, v = self.branches(iw, iaz, my, offsets)
        if min(i_x, i_4, i_y, i_3) < 0:
            raise ModelError("a squarer/divider loop device carries a negative current")
        vsd = (lambda a, b: None) if v is None else (lambda a, b: v[a] - v[b])
        return (loop_vsg(self.device, self.clm, i_x, vsd("sp", "sdx"), _offset(offsets, "sd_vt_x"))
                - loop_vsg(self.device, self.clm, i_4, None, _offset(offsets, "sd_vt_4"))
                + loop_vsg(self.device, self.clm, i_y, vsd("sq", "sod"), _offset(offsets, "sd_vt_y"))
                - loop_vsg(self.device, self.clm, i_3, vsd("sq", "sd3"), _offset(offsets, "sd_vt_3"))
                + self.offset_voltage)

    def solve(self, iw, iaz, offsets=None):
        """Current out of OUTH for Iw and the AZ current; zero where the output diode is cut off."""
        if self.loop_error(iw, iaz, 0.0, offsets) >= 0:
            return 0.0

        # the tables hold only over the swept currents, so the bracket starts at
        # twice the square-law answer and widens only as far as it must
        high = 2 * (iaz / 2) ** 2 / (iw / 2) + iw / 2
        for _ in range(8):
            if self.loop_error(iw, iaz, high, offsets) > 0:
                break
            high *= 1.5
        my = brentq(lambda m: self.loop_error(iw, iaz, m, offsets), 0.0, high, xtol=1e-16, rtol=1e-12)
        v = self._voltages(iw, iaz)
        gain = 1.0 if self.generator is None else self.generator.gain(max(my, 1e-9) / 4, v["shc"], v["soc"])
        return my * gain * _leg(offsets, "sd_out_half")


# LOOP FIT TO A BLOCK RUN
def fit_loop(loop, inputs, measured, scale=1e-6):
    """Offset voltage of a loop that brings it onto its block run; returns the rms residual.

    Every device and leg already comes from its own run, so what is left is one offset
    in the loop's sum of gate-source voltages, which stands for the wiring and layout."""
    measured = np.asarray(measured, dtype=float)
    if len(inputs) != measured.size or measured.size < 3:
        raise ModelError("too few block points for a loop fit")

    def residual(p):
        loop.offset_voltage = p[0] * 1e-3
        return (np.array([loop.solve(*point) for point in inputs]) - measured) / scale

    result = least_squares(residual, [0.0], bounds=([-20.0], [20.0]), xtol=1e-12, ftol=1e-12, max_nfev=200)
    if not result.success:
        raise ModelError(f"loop fit: {result.message}")
    loop.offset_voltage = result.x[0] * 1e-3
    return float(np.sqrt(np.mean((result.fun * scale) ** 2)))


# CALIBRATION PATH AND OUTPUT
@dataclass
class Table:
    """A gain against one current, linear in log current and held at the ends."""

    currents: np.ndarray
    values: np.ndarray

    def at(self, current):
        k, w = _interpolate_log(self.currents, max(current, 1e-12))
        return (1 - w) * self.values[k] + w * self.values[k + 1]


@dataclass
class TrimTable:
    """AZ current over IZ current of the trim DAC, one row per code, over a few Iz."""

    currents: np.ndarray
    ratio: np.ndarray

    def gain(self, code, current):
        k, w = _interpolate_log(self.currents, current)
        return (1 - w) * self.ratio[code, k] + w * self.ratio[code, k + 1]


def ideal_trim(currents=(1e-6, 10e-6)):
    return TrimTable(np.array(currents), np.array([[trim_gain(code)] * len(currents) for code in CODES]))


def unity(currents=(1e-7, 1e-4)):
    return Table(np.array(currents), np.ones(len(currents)))


def doubling(currents=(1e-7, 1e-4)):
    return Table(np.array(currents), np.full(len(currents), 2.0))


# WHOLE CHAIN
@dataclass
class Chain:
    gm: GeometricMean
    sd: SquarerDivider
    trim: TrimTable = field(default_factory=ideal_trim)
    output_gain: Table = field(default_factory=doubling)    # IOUT over OUTH in normal mode, 1:2
    compare_gain: Table = field(default_factory=doubling)   # C over OUTH in calibration
    calibration_x: Table = field(default_factory=unity)     # X core input over Iw in calibration
    calibration_y: Table = field(default_factory=unity)     # Y core input over Iw in calibration
    reference: Table = field(default_factory=lambda: Table(np.array([1e-7, 1e-4]), np.array([1 + STEP] * 2)))

    def outh(self, ix, iy, iw, code, offsets=None):
        iz = self.gm.solve(ix, iy, offsets)
        iaz = self.trim.gain(code, iz) * iz * _leg(offsets, "trim")
        return self.sd.solve(iw, iaz, offsets)

    def output(self, ix, iy, iw, code, offsets=None):
        outh = self.outh(ix, iy, iw, code, offsets)
        return self.output_gain.at(outh) * outh * _leg(offsets, "output")

    def compare_output(self, iw, code, offsets=None):
        """Current into the comparator node in calibration, with X and Y fed from Iw."""
        x = self.calibration_x.at(iw) * iw * _leg(offsets, "cal_x")
        y = self.calibration_y.at(iw) * iw * _leg(offsets, "cal_y")
        iz = self.gm.solve(x, y, offsets)
        iaz = self.trim.gain(code, iz) * iz * _leg(offsets, "trim")
        outh = self.sd.solve(iw, iaz, offsets)
        return self.compare_gain.at(outh) * outh * _leg(offsets, "compare")

    def calibrate(self, iw=IW, offsets=None):
        """Largest code whose compare current does not exceed the comparator reference.

        The compare current rises with the code, so the search decides one bit at a time
        from the top, as the logic does, and ends at code 0 when no code is low enough."""
        target = self.reference.at(iw) * iw * _leg(offsets, "reference")
        code = 0
        for bit in reversed(range(5)):
            trial = code | 1 << bit
            if self.compare_output(iw, trial, offsets) <= target:
                code = trial
        return code

    def grid_errors(self, code, iw=IW, grid=GRID, offsets=None):
        return {(ix, iy): (self.output(ix, iy, iw, code, offsets) - ix * iy / iw) / FULL_SCALE * 100 for ix in grid for iy in grid}


def worst(errors):
    """Largest magnitude of a table of errors."""
    if not errors:
        raise ModelError("no errors to judge")
    values = list(errors.values())
    for value in values:
        if not math.isfinite(value):
            raise ModelError("an error is not finite")
    return max(abs(value) for value in values)


# PARAMETER FILE
def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    return value


def _parts(obj):
    if obj is None:
        return None
    return {name: _plain(value) if not hasattr(value, "__dataclass_fields__") else _parts(value)
            for name, value in vars(obj).items() if not name.startswith("_")}


def save_chain(chain, path, **extra):
    with open(path, "w") as handle:
        json.dump({"chain": _parts(chain), **extra}, handle, indent=1)


def load_chain(path):
    """The chain and the extra entries that save_chain wrote."""
    with open(path) as handle:
        data = json.load(handle)
    parts = data.pop("chain")

    def table(kind, entry):
        return None if entry is None else kind(**{k: np.array(v) for k, v in entry.items()})

    def nodes(entry):
        return None if entry is None else NodeMap(np.array(entry["first"]), np.array(entry["second"]),
                                                  {k: np.array(v) for k, v in entry["voltages"].items()})

    def loop(kind, entry):
        extra = {name: table(DrainTable, entry[name]) for name in ("w_unit", "x_unit") if name in entry}
        return kind(device=Device(**entry["device"]), clm=table(DrainTable, entry["clm"]), unit=table(DrainTable, entry["unit"]),
                    generator=table(DrainTable, entry["generator"]), sink=table(SinkTable, entry["sink"]),
                    nodes=nodes(entry["nodes"]), standing=entry["standing"], offset_voltage=entry["offset_voltage"], **extra)

    chain = Chain(
        gm=loop(GeometricMean, parts["gm"]),
        sd=loop(SquarerDivider, parts["sd"]),
        trim=table(TrimTable, parts["trim"]),
        output_gain=table(Table, parts["output_gain"]),
        compare_gain=table(Table, parts["compare_gain"]),
        calibration_x=table(Table, parts["calibration_x"]),
        calibration_y=table(Table, parts["calibration_y"]),
        reference=table(Table, parts["reference"]),
    )
    return chain, data
