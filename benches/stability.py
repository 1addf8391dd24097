import argparse
import math
import os
import re
import sys

import numpy as np

# probe: (label, loop, cut); a follower is opened at its drain, the Iz return at two gates
CUTS = {
    1: ("GDX", "gm", "follower"),
    2: ("GDY", "gm", "follower"),
    3: ("SDX", "sd", "follower"),
    4: ("SD3", "sd", "follower"),
    5: ("GD3-FZG", "gm", "return"),
    6: ("GG-FMY", "gm", "return"),
}
RETURN_FIGURES = {5: "iz_return_pm_deg", 6: "my_gate_pm_deg"}
POINT_LINE = re.compile(r"^stability point (\d+) at (\S+) (\S+) (\S+) A\s*$")
TOP_GAIN_LIMIT = 0.1
MISFIT_LIMIT = 0.5  # rms relative misfit of the pair; above it the reading is refused
CLEAN_FIT = 0.15  # the two methods are compared only where the pair fits this well
RATIONAL_FIT = 0.03  # rms relative misfit of the rational fit whose poles are read
DOUBLET = 0.02  # a pole this close to a zero, relative to its frequency, is cancelled
RATIONAL_ORDERS = [(n - 1 + extra, n) for n in range(1, 6) for extra in (0, 1)]  # (zeros, poles)
ZETA_BOUND = 1.0  # real closed-loop poles are read as this damping, a lower bound


class StabilityError(Exception):
    pass


def read_ac(path, count):
    """Frequency and complex vectors of an ngspice wrdata file from an ac run."""
    if not os.path.isfile(path):
        raise StabilityError(f"missing ac file {path}")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 10:
        raise StabilityError(f"{path} holds no data")
    width = 1 + 2 * count
    if len(rows[0]) != width:
        raise StabilityError(f"{path}: {len(rows[0])} columns named, expected {width}")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise StabilityError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != width:
        raise StabilityError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise StabilityError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise StabilityError(f"{path}: frequency does not increase")
    return frequency, [data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i in range(count)]


def return_ratio(v_return, v_forward, i_probe):
    """Return ratio from voltage and current injection at one cut (double injection).

    v_return and v_forward are the two sides of the 0 V probe in the voltage run,
    i_probe is the probe current towards the return side in the current run.
    """
    tv = -v_return / v_forward
    # (tv*ti - 1)/(tv + ti + 2) with ti = i/(1 - i), kept finite when i is 1
    return (tv * i_probe - (1 - i_probe)) / (tv * (1 - i_probe) + 2 - i_probe)


def pm_from_zeta(zeta):
    """Phase margin of the loop w^2/(s(s + 2 zeta w)) whose closed loop has damping zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


def log_interp(x, x0, x1, y0, y1):
    """Frequency where y reaches x between two samples, on a log frequency axis."""
    share = (x - x0) / (x1 - x0)
    return math.exp(math.log(y0) + share * (math.log(y1) - math.log(y0)))


def open_loop(frequency, ratio, unity_dc=False):
    """Margin read on the return ratio, and whether the opened circuit allows it.

    The opened circuit's right-half-plane poles, less the closed circuit's, equal
    the phase that 1 + T turns through from DC to the top of the sweep, in units
    of pi. With the closed circuit stable, a nonzero count makes the cut invalid.
    A loop of unity gain at DC (unity_dc) may start below 1, and its margin is
    the angle between T and -1 at each unity crossing, or 180 deg where |T|
    stays below 1 at every frequency.
    """
    reading = {"dc_gain": float(ratio[0].real), "valid": False}
    turn = np.unwrap(np.angle(1 + ratio))
    start = math.pi * round(turn[0] / math.pi)
    winding = (turn[-1] - start) / math.pi
    reading["rhp_poles"] = int(round(winding))
    if abs(turn[0] - start) > 0.3:
        reading["reason"] = "sweep starts above the first pole"
        return reading
    if abs(ratio[-1]) > TOP_GAIN_LIMIT:
        reading["reason"] = "loop gain still above 0.1 at the top of the sweep"
        return reading
    if abs(winding - round(winding)) > 0.15:
        reading["reason"] = "phase of 1 + T not resolved"
        return reading
    if reading["rhp_poles"] != 0:
        reading["reason"] = "opened circuit has a right-half-plane pole"
        return reading
    if reading["dc_gain"] <= (0 if unity_dc else 1):
        reading["reason"] = "no negative feedback at DC"
        return reading
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    reading["gain_margin"] = gain_margin(magnitude, phase)
    margins = []
    for i in range(len(frequency) - 1):
        if (magnitude[i] - 1) * (magnitude[i + 1] - 1) <= 0 and magnitude[i] != magnitude[i + 1]:
            crossing = log_interp(0.0, math.log(magnitude[i]), math.log(magnitude[i + 1]), frequency[i], frequency[i + 1])
            share = math.log(crossing / frequency[i]) / math.log(frequency[i + 1] / frequency[i])
            margin = 180 + phase[i] + share * (phase[i + 1] - phase[i])
            if unity_dc:
                margin = abs((margin + 180) % 360 - 180)
            margins.append((margin, crossing))
    if not margins and unity_dc and magnitude.max() < 1:
        # never reaching 1, T cannot come round -1, so no phase limit applies
        reading.update(margin=180.0, below_unity=True, valid=True)
        return reading
    if not margins:
        reading["reason"] = "no unity-gain crossing"
        return reading
    reading["margin"], reading["crossover"] = min(margins)
    reading["valid"] = True
    return reading


def gain_margin(magnitude, phase):
    """Smallest -20 log|T| where the phase of T crosses an odd multiple of -180 deg, or None."""
    margins = []
    for i in range(len(phase) - 1):
        turns = np.floor((np.array([phase[i], phase[i + 1]]) + 180) / 360)
        if turns[0] != turns[1]:
            level = 360 * max(turns) - 180
            share = (level - phase[i]) / (phase[i + 1] - phase[i])
            margins.append(-20 * math.log10(magnitude[i] * (magnitude[i + 1] / magnitude[i]) ** share))
    return min(margins) if margins else None


def fit_pair(frequency, response, iterations=12):
    """Least-squares fit of response to w^2/(s^2 + 2 zeta w s + w^2), Sanathanan-Koerner."""
    scale = 2 * math.pi * math.sqrt(frequency[0] * frequency[-1])
    s = 2j * math.pi * frequency / scale
    weight = np.ones(len(s))
    for _ in range(iterations):
        matrix = np.array([1 - response, -s * response]).T * weight[:, None]
        target = response * s * s * weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag]), rcond=None)[0]
        a0, a1 = solution
        weight = 1 / np.abs(s * s + a1 * s + a0)
    if a0 <= 0:
        return None
    model = a0 / (s * s + a1 * s + a0)
    misfit = float(np.sqrt(np.mean(np.abs(model - response) ** 2 / np.abs(response) ** 2)))
    return math.sqrt(a0) * scale / (2 * math.pi), a1 / (2 * math.sqrt(a0)), misfit


def fit_rational(frequency, response, zeros, poles, iterations=20):
    """Poles and zeros in Hz and rms relative misfit of a Sanathanan-Koerner fit of order zeros/poles."""
    scale = 2 * math.pi * math.sqrt(frequency[0] * frequency[-1])
    s = 2j * math.pi * frequency / scale
    weight = np.ones(len(s))
    for _ in range(iterations):
        columns = [s**k for k in range(zeros + 1)] + [-response * s**k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * weight[:, None]
        stacked = np.vstack([matrix.real, matrix.imag])
        norm = np.linalg.norm(stacked, axis=0)
        target = response * weight
        solution = np.linalg.lstsq(stacked / norm, np.concatenate([target.real, target.imag]), rcond=None)[0] / norm
        numerator = solution[: zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1 :]])
        weight = 1 / np.abs(np.polyval(denominator[::-1], s))
    model = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    misfit = float(np.sqrt(np.mean(np.abs(model - response) ** 2 / np.abs(response) ** 2)))
    hertz = scale / (2 * math.pi)
    return np.roots(denominator[::-1]) * hertz, np.roots(np.trim_zeros(numerator[::-1], "f")) * hertz, misfit


def pole_kinds(poles, zeros, top):
    """Right-half-plane poles and complex pairs up to top Hz, leaving out poles that a zero cancels."""
    inside = [p for p in poles if abs(p) <= top and not any(abs(p - z) <= DOUBLET * abs(p) for z in zeros)]
    unstable = [p for p in inside if p.real >= 0]
    pairs = [p for p in inside if p.imag > 1e-6 * abs(p)]
    return unstable, pairs


def fitted_poles(frequency, normal):
    """Closed-loop reading from the poles of a rational fit, for a response that is no pure pair.

    The band runs from a decade below the first 1 % departure from DC to a decade
    above the -3 dB point. The order that fits best is used, since a lower order
    trades a far pole for a pair of low damping. The least damped pair in the band
    sets the margin, and with no pair at all the margin is read as the bound of
    zeta = 1.
    """
    reading = {"valid": False}
    departed = np.nonzero(np.abs(normal - 1) > 0.01)[0]
    dropped = np.nonzero(np.abs(normal) < 1 / math.sqrt(2))[0]
    if len(departed) == 0 or len(dropped) == 0:
        reading["reason"] = "closed-loop response never falls 3 dB"
        return reading
    bottom = frequency[departed[0]] / 10
    top = min(frequency[dropped[0]] * 10, frequency[-1])
    window = (frequency >= bottom) & (frequency <= top)
    if np.count_nonzero(window) < 20:
        reading["reason"] = "too few points for a rational fit"
        return reading
    fits = [fit_rational(frequency[window], normal[window], *order) for order in RATIONAL_ORDERS]
    poles, zeros, misfit = min(fits, key=lambda fit: fit[2])
    if misfit > RATIONAL_FIT:
        reading["reason"] = f"no rational fit within {RATIONAL_FIT}"
        return reading
    unstable, pairs = pole_kinds(poles, zeros, top)
    if unstable:
        reading["reason"] = "rational fit has a right-half-plane pole"
        return reading
    reading["misfit"] = misfit
    if pairs:
        worst = min(pairs, key=lambda pole: -pole.real / abs(pole))
        reading["natural"] = abs(worst)
        reading["zeta"] = -worst.real / abs(worst)
        reading["method"] = "poles"
    else:
        reading["zeta"] = ZETA_BOUND
        reading["method"] = "bound"
    reading["margin"] = pm_from_zeta(reading["zeta"])
    reading["valid"] = True
    return reading


def pure_pair(frequency, normal):
    """Damping of the closed-loop pair, fitted from a decade below its natural frequency up to it."""
    reading = {"valid": False}
    phase = np.unwrap(np.angle(normal))
    below = np.nonzero(phase <= -math.pi / 2)[0]
    if len(below) == 0 or below[0] == 0:
        reading["reason"] = "closed-loop phase never reaches -90 deg"
        return reading
    i = below[0] - 1
    quarter = log_interp(-math.pi / 2, phase[i], phase[i + 1], frequency[i], frequency[i + 1])
    window = (frequency >= quarter / 10) & (frequency <= quarter)
    if np.count_nonzero(window) < 5:
        reading["reason"] = "too few points below the natural frequency"
        return reading
    fit = fit_pair(frequency[window], normal[window])
    if fit is None:
        reading["reason"] = "no second-order pair below the -90 deg point"
        return reading
    reading["natural"], reading["zeta"], reading["misfit"] = fit
    if reading["zeta"] <= 0:
        reading["reason"] = "fitted pair lies in the right half-plane"
        reading["unstable"] = True
        return reading
    if reading["misfit"] > MISFIT_LIMIT:
        reading["reason"] = "closed-loop response is not a second-order pair"
        return reading
    reading["margin"] = pm_from_zeta(reading["zeta"])
    reading["method"] = "pair"
    reading["valid"] = True
    return reading


def closed_loop(frequency, response, poles=True):
    """Closed-loop reading: the pure pair, or else, where poles is set, the least damped pair of fitted poles."""
    normal = response / response[0]
    reading = pure_pair(frequency, normal)
    if reading["valid"] or reading.get("unstable") or not poles:
        return reading
    fitted = fitted_poles(frequency, normal)
    if not fitted["valid"]:
        fitted["reason"] = f"{reading['reason']}, and {fitted['reason']}"
    return fitted


def read_points(log):
    if not os.path.isfile(log):
        raise StabilityError(f"missing simulator log {log}")
    points = []
    with open(log) as handle:
        for line in handle:
            match = POINT_LINE.match(line.strip())
            if match:
                index = int(match.group(1))
                if index != len(points):
                    raise StabilityError(f"point {index} out of order in {log}")
                points.append(tuple(float(match.group(i)) * 1e6 for i in (2, 3, 4)))
    if not points:
        raise StabilityError(f"no stability points in {log}")
    return points


def cell(reading, key, form, scale=1.0):
    return form.format(reading[key] * scale) if key in reading else "-"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop margins from the stability testbench's ac files.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    worst = {"gm": None, "sd": None}
    worst_return = {number: None for number in RETURN_FIGURES}
    spread = 0.0
    compared = 0
    failures = []
    fallbacks = []
    below = []
    try:
        points = read_points(os.path.join(args.dir, "run.log"))
        print("point (Ix, Iy, Iw uA)   cut       T(0)        RHP  fc MHz  PM open  GM dB  fn MHz  zeta   misfit  PM closed  difference")
        for index, currents in enumerate(points):
            label = "({:g}, {:g}, {:g})".format(*currents)
            for number, (port, loop, cut) in CUTS.items():
                stem = os.path.join(args.dir, f"point{index}_loop{number}")
                frequency, (v_return, v_forward) = read_ac(stem + "_voltage.dat", 2)
                frequency_i, (i_probe,) = read_ac(stem + "_current.dat", 1)
                if len(frequency_i) != len(frequency) or np.any(np.abs(frequency_i / frequency - 1) > 1e-6):
                    raise StabilityError(f"{stem}: the two runs have different frequencies")
                ratio = return_ratio(v_return, v_forward, i_probe)
                opened = open_loop(frequency, ratio, unity_dc=cut == "return")
                # fitted poles stand in only where neither the cut nor the pure pair reads, or where the cut
                # reads no crossing at all
                closed = closed_loop(frequency, v_return / (v_forward - v_return),
                                     poles=not opened["valid"] or opened.get("below_unity", False))
                if opened.get("rhp_poles", 0) < 0:
                    failures.append(f"{label} {port}: the closed circuit has a right-half-plane pole")
                margins = [reading["margin"] for reading in (opened, closed) if reading["valid"]]
                if opened.get("below_unity"):
                    below.append(f"{label} {port}")
                if closed["valid"] and closed["method"] != "pair":
                    fallbacks.append((f"{label} {port}", closed))
                if not margins:
                    failures.append(f"{label} {port}: no valid reading ({opened['reason']}; {closed['reason']})")
                else:
                    worst[loop] = min(margins + ([] if worst[loop] is None else [worst[loop]]))
                    if number in worst_return:
                        worst_return[number] = min(margins + ([] if worst_return[number] is None else [worst_return[number]]))
                difference = "-"
                if opened["valid"] and closed["valid"] and closed["method"] == "pair":
                    gap = closed["margin"] - opened["margin"]
                    difference = f"{gap:+.1f}"
                    # the pair's margin assumes an integrating loop, so only the followers test the method
                    if closed["misfit"] <= CLEAN_FIT and cut == "follower":
                        compared += 1
                        spread = max(spread, abs(gap))
                print(
                    f"{label:<24}{port:<10}{opened['dc_gain']:<12.4g}{opened['rhp_poles']:<5d}"
                    f"{cell(opened, 'crossover', '{:.3g}', 1e-6):<8}{cell(opened, 'margin', '{:.1f}'):<9}"
                    f"{'-' if opened.get('gain_margin') is None else format(opened['gain_margin'], '.1f'):<7}"
                    f"{cell(closed, 'natural', '{:.3g}', 1e-6):<8}{cell(closed, 'zeta', '{:.3f}'):<7}"
                    f"{cell(closed, 'misfit', '{:.3f}'):<8}{cell(closed, 'margin', '>={:.1f}' if closed.get('method') == 'bound' else '{:.1f}'):<11}{difference}"
                )
                for name, reading in (("open", opened), ("closed", closed)):
                    if not reading["valid"]:
                        print(f"  {label} {port}: {name}-loop reading not valid, {reading['reason']}")
    except StabilityError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"stability: {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"gm_pm_deg = {worst['gm']:.2f}")
    print(f"sd_pm_deg = {worst['sd']:.2f}")
    for number, figure in RETURN_FIGURES.items():
        print(f"{figure} = {worst_return[number]:.2f}")
    for place in below:
        print(f"{place}: |T| below 1 at every frequency, open-loop margin read as 180 deg")
    for place, reading in fallbacks:
        if reading["method"] == "bound":
            print(f"{place}: closed-loop poles all real, margin read as the bound of zeta {ZETA_BOUND:g}")
        else:
            print(f"{place}: margin read from the least damped fitted pole pair, {reading['natural'] * 1e-6:.3g} MHz")
    print(f"open and closed readings compared at {compared} follower loops where the pair fits within {CLEAN_FIT}")
    if compared:
        print(f"pm_method_spread_deg = {spread:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
