import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from putratio_model import MID_CODE, ModelError

POINT = (10e-6, 2e-6, 5e-6)
BIAS_CURRENT = 5e-6  # IBIAS into the reference diode
BAND = (10.0, 1e6)
SAMPLES = 300
SEED = 1


# DEVICE GEOMETRIES
@dataclass
class Geometry:
    """One device size of the IP: its mismatch coefficient, gm/I and drain-current noise.

    The noise at each run current is S_id(f) = thermal + flicker / f^exponent, fitted to
    the .noise spectrum of a diode-connected device."""

    kind: str                # kit device whose threshold mismatch applies
    w: float
    l: float
    currents: np.ndarray
    gm_over_i: np.ndarray    # 1/V
    thermal: np.ndarray      # A^2/Hz
    flicker: np.ndarray      # A^2/Hz at 1 Hz
    exponent: np.ndarray

    def _log_interpolate(self, values, current):
        x = math.log(min(max(current, self.currents[0]), self.currents[-1]))
        return math.exp(np.interp(x, np.log(self.currents), np.log(values)))

    def gm_over_i_at(self, current):
        return self._log_interpolate(self.gm_over_i, current)

    def current_noise(self, current, frequency):
        """Thermal and flicker parts of the drain-current noise of one unit, A^2/Hz."""
        thermal = self._log_interpolate(self.thermal, current)
        flicker = self._log_interpolate(self.flicker, current)
        exponent = float(np.interp(math.log(min(max(current, self.currents[0]), self.currents[-1])),
                                   np.log(self.currents), self.exponent))
        frequency = np.asarray(frequency, dtype=float)
        return np.full_like(frequency, thermal), flicker / frequency**exponent


def fit_current_noise(frequencies, density):
    """Thermal floor, flicker coefficient and exponent of a drain-current noise spectrum in A/sqrt(Hz)."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    power = density**2
    if density.size < 4 or density.size != frequencies.size or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("noise spectrum missing or not positive")

    def model(p):
        return np.logaddexp(p[0], p[1] - p[2] * np.log(frequencies))

    start = [math.log(power[-1]), math.log(power[0] * frequencies[0]), 1.0]
    result = least_squares(lambda p: model(p) - np.log(power), start, bounds=([-120, -120, 0.5], [0, 0, 1.5]))
    if result.status <= 0:
        raise ModelError(f"noise fit: {result.message}")
    return math.exp(result.x[0]), math.exp(result.x[1]), float(result.x[2])


def threshold_sigma(coefficients, geometry, units):
    """Kit threshold mismatch of a group of units in parallel, in volts."""
    return coefficients[geometry.kind] / math.sqrt(geometry.w * geometry.l * units)


# OPERATING POINT
def operating_point(chain, ix, iy, iw, code):
    """Currents of the legs that the sources below refer to."""
    gm, sd = chain.gm, chain.sd
    iz = gm.solve(ix, iy)
    izd = iz / 2
    iaz = chain.trim.gain(code, iz) * iz
    outh = sd.solve(iw, iaz)
    gm_x, gm_4, gm_y, gm_3, gm_v = gm.branches(ix, iy, izd)
    my = max(outh, 1e-9)
    sd_x, sd_4, sd_y, sd_3, sd_v = sd.branches(iw, iaz, my)
    standing_gm = gm.standing if gm.sink is None else gm.sink.current(gm_v["ggk"])
    standing_sd = sd.standing if sd.sink is None else sd.sink.current(sd_v["soc"])

    # the rounding pair carries what the comparator reference holds above Iw
    reference = chain.reference.at(iw)
    rounding = reference - 1
    if rounding <= 0:
        raise ModelError("the comparator reference holds no rounding current above Iw")
    return dict(ix=ix, iy=iy, iw=iw, iz=iz, izd=izd, iaz=iaz, my=my, outh=outh,
                gm_x=gm_x, gm_4=gm_4, gm_y=gm_y, gm_3=gm_3, sd_x=sd_x, sd_4=sd_4, sd_y=sd_y, sd_3=sd_3,
                gm_feed_p=gm_x + gm_4, gm_feed_q=gm_y + gm_3, sd_feed_p=sd_x + sd_4, sd_feed_q=sd_y + sd_3,
                standing_gm=standing_gm, standing_sd=standing_sd, bias=BIAS_CURRENT,
                rounding=rounding * iw, rounding_share=rounding / reference)


# SOURCES
@dataclass
class Source:
    """A device group whose threshold (or, for a feeder, drain current) moves some legs of the chain.

    effects maps an offset of the chain to its sign: a loop device's threshold enters in
    volts, a leg's gain as -(gm/I) dVT for a copy and +(gm/I) dVT for its reference."""

    name: str
    geometry: str
    units: int
    current: str            # operating-point entry
    share: float            # one unit's current over that entry
    effects: dict
    stage: str              # gm, sd, feeder_gm, feeder_sd, out or none (outside the noise estimate): what shapes its noise
    volts: bool = False     # loop device: the offset is its threshold itself
    feeder: bool = False    # noise only: drain current into a loop branch, in amps
    portion: str = ""       # operating-point entry: the group's current over that of the leg it moves, where other devices share it


def sources():
    # GEOMETRIC-MEAN LOOP
    items = [Source(f"gm_loop_{d}", "loop", 1, f"gm_{d}", 1, {f"gm_vt_{d}": 1}, "gm", volts=True) for d in ("x", "4", "y", "3")]
    for side in ("x", "y"):
        unit = "x_unit" if side == "x" else "unit"
        items += [
            Source(f"gm_{side}_diode", unit, 4, f"i{side}", 1 / 4, {f"gm_{side}_in": 1, f"gm_q{side}_g": 1, f"gm_q{side}_3": 1}, "gm"),
            Source(f"gm_{side}_copy", unit, 4, f"i{side}", 1 / 4, {f"gm_{side}_in": -1}, "gm"),
            Source(f"gm_{side}_quarter_g", unit, 1, f"i{side}", 1 / 4, {f"gm_q{side}_g": -1}, "gm"),
            Source(f"gm_{side}_quarter_3", unit, 1, f"i{side}", 1 / 4, {f"gm_q{side}_3": -1}, "gm"),
        ]
    items += [Source(f"gm_sink_{node}", "gm_sink", 1, "standing_gm", 1, {f"gm_sink_{node}": -1}, "gm") for node in ("x", "y", "g", "3")]
    # the bias reference diode sets every sink of both loops
    items += [Source("sink_reference", "bias_unit", 4, "bias", 1 / 4,
                     {f"{loop}_sink_{node}": 1 for loop in ("gm", "sd") for node in ("x", "y", "g", "3")}, "none")]
    items += [
        Source("gm_z_diode", "generator", 1, "izd", 1, {"gm_z_g": 1, "gm_z_out": 1}, "gm"),
        Source("gm_z_copy_g", "generator", 1, "izd", 1, {"gm_z_g": -1}, "gm"),
        Source("gm_z_copy_out", "generator", 2, "izd", 1, {"gm_z_out": -1}, "gm"),
    ]

    # SQUARER/DIVIDER LOOP
    items += [Source(f"sd_loop_{d}", "loop", 1, f"sd_{d}", 1, {f"sd_vt_{d}": 1}, "sd", volts=True) for d in ("x", "4", "y", "3")]
    items += [
        Source("sd_az_diode", "unit", 4, "iaz", 1 / 4, {"sd_az_g": 1, "sd_az_3": 1}, "sd"),
        Source("sd_az_g", "unit", 1, "iaz", 1 / 4, {"sd_az_g": -1}, "sd"),
        Source("sd_az_3", "unit", 1, "iaz", 1 / 4, {"sd_az_3": -1}, "sd"),
        Source("sd_out_diode", "output", 4, "my", 1 / 4, {"sd_out_g": 1, "sd_out_3": 1, "sd_out_half": 1}, "sd"),
        Source("sd_out_g", "output", 1, "my", 1 / 4, {"sd_out_g": -1}, "sd"),
        Source("sd_out_3", "output", 1, "my", 1 / 4, {"sd_out_3": -1}, "sd"),
        Source("sd_out_half", "output", 4, "my", 1 / 4, {"sd_out_half": -1}, "sd"),
    ]
    items += [Source(f"sd_sink_{node}", "sd_sink", 1, "standing_sd", 1, {f"sd_sink_{node}": -1}, "sd") for node in ("x", "y", "g", "3")]

    # W MIRROR, REPLICA AND REFERENCE LEGS
    items += [
        Source("w_diode", "w_unit", 8, "iw", 1 / 8, {"sd_w_half": 1, "sd_w_g": 1, "sd_w_3": 1, "reference": 1, "cal_x": 1, "cal_y": 1}, "sd"),
        Source("w_half", "w_unit", 4, "iw", 1 / 8, {"sd_w_half": -1}, "sd"),
        Source("w_sum_g", "w_unit", 1, "iw", 1 / 8, {"sd_w_g": -1}, "sd"),
        Source("w_sum_3", "w_unit", 1, "iw", 1 / 8, {"sd_w_3": -1}, "sd"),
        Source("w_reference", "w_unit", 8, "iw", 1 / 8, {"reference": -1}, "none"),
        Source("w_rounding", "rounding", 2, "rounding", 1, {"reference": -1}, "none", portion="rounding_share"),
        Source("w_replica_x", "w_unit", 4, "iw", 1 / 8, {"cal_x": -1}, "none"),
        Source("w_replica_y", "w_unit", 4, "iw", 1 / 8, {"cal_y": -1}, "none"),
        Source("cal_x_diode", "cal_copy", 1, "iw", 1 / 2, {"cal_x": 1}, "none"),
        Source("cal_x_copy", "cal_copy", 2, "iw", 1 / 2, {"cal_x": -1}, "none"),
        Source("cal_y_diode", "cal_copy", 1, "iw", 1 / 2, {"cal_y": 1}, "none"),
        Source("cal_y_copy", "cal_copy", 2, "iw", 1 / 2, {"cal_y": -1}, "none"),
    ]

    # TRIM DAC AND OUTPUT MIRROR
    items += [
        Source("trim_diode", "dac_unit", 24, "iz", 1 / 24, {"trim": 1}, "sd"),
        Source("trim_main", "dac_unit", 22, "iz", 1 / 24, {"trim": -1}, "sd"),
        Source("out_diode", "out_mirror", 1, "outh", 1, {"output": 1, "compare": 1}, "out"),
        Source("out_copy", "out_mirror", 2, "outh", 1, {"output": -1, "compare": -1}, "out"),
    ]

    # FEEDERS, NOISE ONLY
    items += [
        Source("gm_feeder_p", "feeder_gm", 1, "gm_feed_p", 1, {"gm_add_4": 1}, "feeder_gm", feeder=True),
        Source("gm_feeder_q", "feeder_gm", 1, "gm_feed_q", 1, {"gm_add_3": 1}, "feeder_gm", feeder=True),
        Source("sd_feeder_p", "feeder_sdx", 1, "sd_feed_p", 1, {"sd_add_4": 1}, "feeder_sd", feeder=True),
        Source("sd_feeder_q", "feeder_sdq", 1, "sd_feed_q", 1, {"sd_add_3": 1}, "feeder_sd", feeder=True),
    ]
    return items


def unit_current(source, point):
    return point[source.current] * source.share


def scale(source, geometries, point):
    """Offset per volt of the source's threshold."""
    if source.volts:
        return 1.0
    portion = point[source.portion] if source.portion else 1.0
    return geometries[source.geometry].gm_over_i_at(unit_current(source, point)) * portion


def offsets_for(draw, items, geometries, point):
    """Chain offsets for one set of threshold shifts at one operating point."""
    offsets = {}
    for source, shift in zip(items, draw):
        if source.feeder:
            continue
        per_volt = scale(source, geometries, point)
        for key, sign in source.effects.items():
            offsets[key] = offsets.get(key, 0.0) + sign * per_volt * shift
    return offsets


# MISMATCH
def mismatch_spread(chain, geometries, coefficients, point=POINT, samples=SAMPLES, seed=SEED):
    """Errors at a point in % of reading, before trim (code 16) and after the chain's own calibration."""
    items = [source for source in sources() if not source.feeder]
    sigma = np.array([threshold_sigma(coefficients, geometries[s.geometry], s.units) for s in items])
    ix, iy, iw = point
    ideal = ix * iy / iw
    at_point = operating_point(chain, ix, iy, iw, MID_CODE)
    at_calibration = operating_point(chain, chain.calibration_x.at(iw) * iw, chain.calibration_y.at(iw) * iw, iw, MID_CODE)
    generator = np.random.default_rng(seed)
    before, after, codes = [], [], []
    for _ in range(samples):
        draw = generator.normal(0.0, sigma)
        measured = offsets_for(draw, items, geometries, at_point)
        calibrating = offsets_for(draw, items, geometries, at_calibration)
        code = chain.calibrate(iw, calibrating)
        before.append((chain.output(ix, iy, iw, MID_CODE, measured) / ideal - 1) * 100)
        after.append((chain.output(ix, iy, iw, code, measured) / ideal - 1) * 100)
        codes.append(code)
    return np.array(before), np.array(after), np.array(codes)


def mismatch_parts(chain, geometries, coefficients, point=POINT, step=1e-4):
    """Each source's share of the spread at a point in % of reading, one sigma, to first order.

    Before trim it is the output's own change at code 16; after trim the calibration scales
    the output by the inverse of its change at the calibration point, so that is taken off."""
    ix, iy, iw = point
    at_point = operating_point(chain, ix, iy, iw, MID_CODE)
    x, y = chain.calibration_x.at(iw) * iw, chain.calibration_y.at(iw) * iw
    at_calibration = operating_point(chain, x, y, iw, MID_CODE)
    output = chain.output(ix, iy, iw, MID_CODE)
    compare = chain.compare_output(iw, MID_CODE)
    parts = {}
    for source in sources():
        if source.feeder:
            continue
        sigma = threshold_sigma(coefficients, geometries[source.geometry], source.units)
        moved = chain.output(ix, iy, iw, MID_CODE, offsets_for([step], [source], geometries, at_point)) / output - 1
        trimmed = chain.compare_output(iw, MID_CODE, offsets_for([step], [source], geometries, at_calibration)) / compare - 1
        target = source.effects.get("reference", 0) * scale(source, geometries, at_calibration) * step
        parts[source.name] = (moved / step * sigma * 100, (moved - trimmed + target) / step * sigma * 100)
    return parts


# MISMATCH BUDGET
# device groups as they are sized; a pair of mirrored sides counts as one group
GROUPS = {
    "geometric-mean loop devices": ["gm_loop_x", "gm_loop_4", "gm_loop_y", "gm_loop_3"],
    "squarer/divider loop devices": ["sd_loop_x", "sd_loop_4", "sd_loop_y", "sd_loop_3"],
    "X diode": ["gm_x_diode"],
    "X copy to the follower": ["gm_x_copy"],
    "X quarter legs into the sums": ["gm_x_quarter_g", "gm_x_quarter_3"],
    "Y diode": ["gm_y_diode"],
    "Y copy to the follower": ["gm_y_copy"],
    "Y quarter legs into the sums": ["gm_y_quarter_g", "gm_y_quarter_3"],
    "Iz generator": ["gm_z_diode", "gm_z_copy_g", "gm_z_copy_out"],
    "scaled Iz diode and legs": ["sd_az_diode", "sd_az_g", "sd_az_3"],
    "output generator": ["sd_out_diode", "sd_out_g", "sd_out_3", "sd_out_half"],
    "geometric-mean standing sinks": ["gm_sink_x", "gm_sink_y", "gm_sink_g", "gm_sink_3"],
    "squarer/divider standing sinks": ["sd_sink_x", "sd_sink_y", "sd_sink_g", "sd_sink_3"],
    "bias reference diode": ["sink_reference"],
    "W diode": ["w_diode"],
    "W half-scale and sum legs": ["w_half", "w_sum_g", "w_sum_3"],
    "comparator reference": ["w_reference", "w_rounding"],
    "W replica legs to the folds": ["w_replica_x", "w_replica_y"],
    "PMOS folds": ["cal_x_diode", "cal_x_copy", "cal_y_diode", "cal_y_copy"],
    "trim DAC": ["trim_diode", "trim_main"],
    "output mirror": ["out_diode", "out_copy"],
}


def group_sizes(names, geometries):
    """Devices of a group, such as '8 x nfet_01v8 16/8', a term for each size."""
    counts = {}
    by_name = {source.name: source for source in sources()}
    for name in names:
        source = by_name[name]
        counts[source.geometry] = counts.get(source.geometry, 0) + source.units
    terms = []
    for geometry, count in counts.items():
        size = geometries[geometry]
        terms.append(f"{count} x {size.kind} {size.w:g}/{size.l:g}")
    return " + ".join(terms)


def budget(parts, geometries):
    """Each group's share of the spread in % of reading, before and after trim.

    The sources of a group are drawn independently, so their first-order shares add in
    quadrature. Every source of the model must belong to exactly one group."""
    grouped = [name for names in GROUPS.values() for name in names]
    if sorted(grouped) != sorted(parts):
        raise ModelError("the budget groups do not cover the mismatch sources exactly once")
    rows = []
    for group, names in GROUPS.items():
        before = math.sqrt(sum(parts[name][0] ** 2 for name in names))
        after = math.sqrt(sum(parts[name][1] ** 2 for name in names))
        rows.append((group, group_sizes(names, geometries), before, after))
    return rows


# NOISE
def _frequencies(band=BAND, count=121):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), count)


def sensitivity(chain, source, geometries, point, code, step=1e-4):
    """dIout per volt of the source's threshold, or per amp of a feeder's drain current."""
    ix, iy, iw = point[:3]
    if source.feeder:
        offsets_up = {key: sign * step * 1e-6 for key, sign in source.effects.items()}
        offsets_down = {key: -value for key, value in offsets_up.items()}
        scale = step * 1e-6
    else:
        operating = operating_point(chain, ix, iy, iw, code)
        offsets_up = offsets_for([step], [source], geometries, operating)
        offsets_down = offsets_for([-step], [source], geometries, operating)
        scale = step
    return (chain.output(ix, iy, iw, code, offsets_up) - chain.output(ix, iy, iw, code, offsets_down)) / (2 * scale)


def output_noise(chain, geometries, transfers, followers, point=POINT, code=MID_CODE, band=BAND):
    """Output noise in A rms over the band, split into thermal and flicker parts and by source.

    Every source ahead of the squarer/divider sees that loop's measured response from AZ
    to OUTH; the geometric-mean loop is taken as flat over the band. A group of units has
    the gate noise of one unit over their number. A feeder's drain noise is held back by
    its follower, whose loop gain is gm Z with Z = R + 1 / (j 2 pi f C) the network on the
    feeder gate, so only jf / (jf (1 + gm R) + gm / 2 pi C) of it reaches the loop."""
    ix, iy, iw = point
    operating = operating_point(chain, ix, iy, iw, code)
    frequencies = _frequencies(band)
    shapes = {
        "gm": np.abs(transfers["sd"](frequencies)) ** 2,
        "sd": np.abs(transfers["sd"](frequencies)) ** 2,
        "out": np.ones_like(frequencies),
        "feeder_gm": np.abs(transfers["sd"](frequencies)) ** 2,
        "feeder_sd": np.abs(transfers["sd"](frequencies)) ** 2,
        "none": np.zeros_like(frequencies),
    }
    parts = {}
    thermal_total = np.zeros_like(frequencies)
    flicker_total = np.zeros_like(frequencies)
    for source in sources():
        if source.stage == "none":
            continue
        geometry = geometries[source.geometry]
        if source.feeder:
            current = unit_current(source, operating)
            thermal, flicker = geometry.current_noise(current, frequencies)
            resistance, capacitance = followers[source.name]
            transconductance = geometry.gm_over_i_at(current) * current
            crossover = transconductance / (2 * math.pi * capacitance)
            follower = np.abs(1j * frequencies / (1j * frequencies * (1 + transconductance * resistance) + crossover)) ** 2
            gain = sensitivity(chain, source, geometries, point, code) ** 2 * follower
        else:
            current = unit_current(source, operating)
            thermal, flicker = geometry.current_noise(current, frequencies)
            transconductance = geometry.gm_over_i_at(current) * current
            gain = sensitivity(chain, source, geometries, point, code) ** 2 / (transconductance**2 * source.units)
        thermal_part = gain * thermal * shapes[source.stage]
        flicker_part = gain * flicker * shapes[source.stage]
        thermal_total += thermal_part
        flicker_total += flicker_part
        parts[source.name] = math.sqrt(np.trapezoid(thermal_part + flicker_part, frequencies))
    thermal_rms = math.sqrt(np.trapezoid(thermal_total, frequencies))
    flicker_rms = math.sqrt(np.trapezoid(flicker_total, frequencies))
    return math.hypot(thermal_rms, flicker_rms), thermal_rms, flicker_rms, parts
