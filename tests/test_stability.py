import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stability  # noqa: E402

FREQUENCY = np.logspace(-2, 9, 221)
S = 2j * np.pi * FREQUENCY


def two_pole_loop(zeta, natural=2 * np.pi * 1e6, dc_pole=2 * np.pi * 0.1):
    """w^2/((s + a)(s + 2 zeta w)), close to the textbook loop whose closed-loop pair has damping zeta."""
    return natural**2 / ((S + dc_pole) * (S + 2 * zeta * natural))


def injection_runs(ratio_unloaded, source, load):
    """Probe readings for a return side of Thevenin gain -K and impedance Zs into a forward load Zl."""
    k = ratio_unloaded
    v_forward = 1 / (1 + k + source / load)
    v_return = v_forward - 1
    node = 1 / (1 / load + (1 + k) / source)
    i_probe = (1 + k) * node / source
    return v_return, v_forward, i_probe


def real_pole_loop():
    """k(1 + s/z)/((s - a)(1 + s/p)(1 + s/3p)): negative DC gain when opened, real poles when closed."""
    k, a = 2 * np.pi * 1e6, 2 * np.pi * 1e3
    zero, far = 2 * np.pi * 3e6, 2 * np.pi * 1e8
    return k * (1 + S / zero) / ((S - a) * (1 + S / far) * (1 + S / (3 * far)))


def doublet_response():
    """Closed loop with a pair of damping 0.3 at 3 MHz beside a better-damped zero pair."""
    pole, zero = 2 * np.pi * 3e6, 2 * np.pi * 4e6
    doublet = (S**2 + 1.8 * zero * S + zero**2) / (S**2 + 0.6 * pole * S + pole**2) * pole**2 / zero**2
    return doublet / (1 + S / (2 * np.pi * 1e6)) * (1 + S / (2 * np.pi * 2e6)) / (1 + S / (2 * np.pi * 1e8))


def comb_response():
    """One real pole and zero under four lightly damped doublets, more than a fifth order can follow."""
    response = (1 + S / (2 * np.pi * 3e6)) / ((1 + S / (2 * np.pi * 1e6)) * (1 + S / (2 * np.pi * 1e8)))
    for frequency in (2e6, 5e6, 12e6, 30e6):
        natural = 2 * np.pi * frequency
        response = response * (S**2 + 0.6 * natural * S + natural**2) / (S**2 + 0.2 * natural * S + natural**2)
    return response


def unity_loop(zeta, gain=0.99, natural=2 * np.pi * 3e6):
    """gain w^2/(s^2 + 2 zeta w s + w^2): a loop of about unity gain at DC that peaks above 1 near w."""
    return gain * natural**2 / (S**2 + 2 * zeta * natural * S + natural**2)


def unity_loop_margin(zeta, gain=0.99):
    """Angle between T and -1 at the upper unity crossing of unity_loop, from |T| = 1 solved in u = (x/w)^2."""
    u = (1 - 2 * zeta**2) + math.sqrt((1 - 2 * zeta**2) ** 2 - 1 + gain**2)
    return 180 - math.degrees(math.atan2(2 * zeta * math.sqrt(u), 1 - u))


def unity_loop_reading(zeta, gain=0.99):
    """The testbench's reading of unity_loop: the lower of the open margin and the closed pair's, whose
    damping is zeta/sqrt(1 + gain) in T/(1 + T)."""
    return min(unity_loop_margin(zeta, gain), stability.pm_from_zeta(zeta / math.sqrt(1 + gain)))


def printed_figures(text):
    """The "name = value" lines of a run's output."""
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def quiet_return():
    """A return below unity everywhere, as the Iz return reads with its own pole."""
    return 0.99 / (1 + S / (2 * np.pi * 1e6))


def write_run(folder, loops):
    """Testbench files of one point whose cuts have the given return ratios; the Iz return cuts default to a quiet one."""
    (folder / "run.log").write_text("stability point 0 at 1e-05 1e-05 5e-06 A\n")
    loops = {5: quiet_return(), 6: quiet_return(), **loops}
    for number, loop in loops.items():
        v_return, v_forward, i_probe = injection_runs(loop, 1e-3, 1e9)
        rows = ["frequency v(fa) v(fa) v(fb) v(fb)"]
        rows += [f"{f:.10e} {r.real:.10e} {r.imag:.10e} {v.real:.10e} {v.imag:.10e}" for f, r, v in zip(FREQUENCY, v_return, v_forward)]
        (folder / f"point0_loop{number}_voltage.dat").write_text("\n".join(rows) + "\n")
        rows = ["frequency i(vprobe) i(vprobe)"] + [f"{f:.10e} {i.real:.10e} {i.imag:.10e}" for f, i in zip(FREQUENCY, i_probe)]
        (folder / f"point0_loop{number}_current.dat").write_text("\n".join(rows) + "\n")


# KNOWN ANSWERS
def test_pm_from_zeta_matches_the_textbook_values():
    assert stability.pm_from_zeta(0.6) == pytest.approx(59.2, abs=0.1)
    assert stability.pm_from_zeta(1 / math.sqrt(2)) == pytest.approx(65.5, abs=0.1)
    assert stability.pm_from_zeta(1.0) == pytest.approx(76.3, abs=0.1)


def test_double_injection_removes_the_loading_error():
    k = two_pole_loop(0.5) * 3
    source = 1 / (1e-6 + S * 2e-12)
    load = 1 / (S * 1e-12)
    v_return, v_forward, i_probe = injection_runs(k, source, load)
    expected = k * load / (source + load)
    assert np.allclose(stability.return_ratio(v_return, v_forward, i_probe), expected, rtol=1e-6)


def test_open_loop_margin_of_a_two_pole_loop():
    zeta = 0.6
    reading = stability.open_loop(FREQUENCY, two_pole_loop(zeta))
    assert reading["valid"]
    assert reading["rhp_poles"] == 0
    assert reading["margin"] == pytest.approx(stability.pm_from_zeta(zeta), abs=0.3)


def test_unity_loop_margin_is_the_angle_to_minus_one_at_the_upper_crossing():
    zeta = 0.2
    reading = stability.open_loop(FREQUENCY, unity_loop(zeta), unity_dc=True)
    assert reading["valid"]
    assert reading["dc_gain"] == pytest.approx(0.99, rel=1e-6)
    assert reading["margin"] == pytest.approx(unity_loop_margin(zeta), abs=0.3)
    assert unity_loop_margin(zeta) < 60


def test_unity_loop_is_refused_where_a_follower_is_read():
    assert stability.open_loop(FREQUENCY, unity_loop(0.2))["reason"] == "no negative feedback at DC"


def test_unity_loop_below_one_everywhere_reads_180():
    reading = stability.open_loop(FREQUENCY, quiet_return(), unity_dc=True)
    assert reading["valid"] and reading["below_unity"]
    assert reading["margin"] == 180


def test_gain_margin_of_three_equal_poles():
    # k/(1 + s/p)^3 turns through -180 deg at sqrt(3) p, where |T| is k/8
    loop = 2 / (1 + S / (2 * np.pi * 1e6)) ** 3
    reading = stability.open_loop(FREQUENCY, loop)
    assert reading["gain_margin"] == pytest.approx(20 * math.log10(8 / 2), abs=0.05)


def test_closed_loop_pair_gives_the_same_margin():
    zeta = 0.6
    loop = two_pole_loop(zeta)
    reading = stability.closed_loop(FREQUENCY, loop / (1 + loop))
    assert reading["valid"]
    assert reading["zeta"] == pytest.approx(zeta, abs=0.01)
    assert reading["natural"] == pytest.approx(1e6, rel=0.01)
    assert reading["margin"] == pytest.approx(stability.pm_from_zeta(zeta), abs=0.5)


def test_opened_circuit_with_a_right_half_plane_pole_gives_no_open_loop_reading():
    # k/(s - a) with k > a: the opened circuit is unstable, the closed one is not
    a = 2 * np.pi * 1e3
    k = 2 * np.pi * 1e6
    loop = k / (S - a) / (1 + S / (2 * np.pi * 1e7))
    reading = stability.open_loop(FREQUENCY, loop)
    assert reading["dc_gain"] == pytest.approx(-k / a, rel=1e-3)
    assert reading["rhp_poles"] == 1
    assert not reading["valid"]


def test_unstable_closed_loop_shows_as_a_negative_count():
    # a stable opened circuit with positive feedback above unity
    loop = -5 / (1 + S / (2 * np.pi * 1e5))
    reading = stability.open_loop(FREQUENCY, loop)
    assert reading["rhp_poles"] == -1
    assert not reading["valid"]


def test_real_closed_loop_poles_read_as_the_bound_of_zeta_one():
    loop = real_pole_loop()
    assert not stability.open_loop(FREQUENCY, loop)["valid"]
    assert not stability.pure_pair(FREQUENCY, loop / (1 + loop))["valid"]
    reading = stability.closed_loop(FREQUENCY, loop / (1 + loop))
    assert reading["valid"]
    assert reading["method"] == "bound"
    assert reading["margin"] == pytest.approx(76.3, abs=0.1)


def test_pair_beside_a_zero_pair_reads_its_own_damping():
    assert not stability.pure_pair(FREQUENCY, doublet_response())["valid"]
    reading = stability.closed_loop(FREQUENCY, doublet_response())
    assert reading["valid"]
    assert reading["method"] == "poles"
    assert reading["zeta"] == pytest.approx(0.3, abs=0.01)
    assert reading["natural"] == pytest.approx(3e6, rel=0.01)


def test_response_that_no_low_order_fits_is_refused():
    reading = stability.closed_loop(FREQUENCY, comb_response())
    assert not reading["valid"]
    assert "no rational fit" in reading["reason"]


def test_right_half_plane_pole_in_the_band_is_refused():
    response = (1 + S / (2 * np.pi * 3e6)) / ((1 - S / (2 * np.pi * 1e6)) * (1 + S / (2 * np.pi * 1e8)))
    assert not stability.closed_loop(FREQUENCY, response)["valid"]


def test_unstable_pair_is_refused():
    natural = 2 * np.pi * 1e6
    response = natural**2 / (S**2 - 0.4 * natural * S + natural**2)
    assert not stability.closed_loop(FREQUENCY, response)["valid"]


def test_sweep_that_stops_short_is_refused():
    reading = stability.open_loop(FREQUENCY[:140], two_pole_loop(0.6)[:140])
    assert not reading["valid"]


def test_sweep_that_starts_late_is_refused():
    reading = stability.open_loop(FREQUENCY[60:], two_pole_loop(0.6)[60:])
    assert not reading["valid"]


# FILES
def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(stability.StabilityError):
        stability.read_ac(str(tmp_path / "absent.dat"), 2)


def test_run_without_points_fails(tmp_path):
    (tmp_path / "run.log").write_text("ngspice ran\n")
    assert stability.main(["--dir", str(tmp_path)]) == 1


def test_point_with_a_missing_loop_fails(tmp_path):
    (tmp_path / "run.log").write_text("stability point 0 at 1e-05 1e-05 5e-06 A\n")
    assert stability.main(["--dir", str(tmp_path)]) == 1


def test_run_reads_a_real_pole_loop_as_the_bound(tmp_path, capsys):
    write_run(tmp_path, {1: two_pole_loop(0.8), 2: two_pole_loop(0.8), 3: real_pole_loop(), 4: two_pole_loop(2.0)})
    assert stability.main(["--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "sd_pm_deg = 76.35" in printed
    assert "(10, 10, 5) SDX: closed-loop poles all real" in printed
    assert "reading not valid" in printed


def test_run_reads_a_pair_beside_a_zero_pair_from_its_poles(tmp_path, capsys):
    # negative DC gain when opened, and no pure pair when closed
    response = 1.001 * doublet_response()
    write_run(tmp_path, {1: two_pole_loop(0.8), 2: two_pole_loop(0.8), 3: response / (1 - response), 4: two_pole_loop(2.0)})
    assert stability.main(["--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert f"sd_pm_deg = {stability.pm_from_zeta(0.3):.2f}" in printed
    assert "least damped fitted pole pair, 3 MHz" in printed


def test_run_holds_the_iz_return_in_the_geometric_mean_margin(tmp_path, capsys):
    write_run(tmp_path, {1: two_pole_loop(0.8), 2: two_pole_loop(0.8), 3: two_pole_loop(0.8), 4: two_pole_loop(2.0),
                         5: unity_loop(0.2), 6: unity_loop(0.3)})
    assert stability.main(["--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    figures = printed_figures(printed)
    assert float(figures["iz_return_pm_deg"]) == pytest.approx(unity_loop_reading(0.2), abs=0.5)
    assert float(figures["my_gate_pm_deg"]) == pytest.approx(unity_loop_reading(0.3), abs=0.5)
    assert float(figures["gm_pm_deg"]) == pytest.approx(unity_loop_reading(0.2), abs=0.5)
    assert float(figures["sd_pm_deg"]) > 60


def test_run_keeps_the_closed_pair_of_a_return_below_unity(tmp_path, capsys):
    # peaking to about 0.52 only, so no crossing, but the closed pair has damping 0.3/sqrt(1.3)
    write_run(tmp_path, {1: two_pole_loop(0.8), 2: two_pole_loop(0.8), 3: two_pole_loop(0.8), 4: two_pole_loop(2.0),
                         5: unity_loop(0.3, gain=0.3)})
    assert stability.main(["--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    figures = printed_figures(printed)
    assert float(figures["iz_return_pm_deg"]) == pytest.approx(stability.pm_from_zeta(0.3 / math.sqrt(1.3)), abs=0.5)
    assert "(10, 10, 5) GD3-FZG: |T| below 1 at every frequency" in printed


def test_run_takes_the_follower_where_it_is_the_worse(tmp_path, capsys):
    write_run(tmp_path, {1: two_pole_loop(0.8), 2: two_pole_loop(0.3), 3: two_pole_loop(0.8), 4: two_pole_loop(2.0),
                         5: unity_loop(0.5), 6: unity_loop(0.5)})
    assert stability.main(["--dir", str(tmp_path)]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert float(figures["gm_pm_deg"]) == pytest.approx(stability.pm_from_zeta(0.3), abs=1.0)
    assert float(figures["iz_return_pm_deg"]) > float(figures["gm_pm_deg"])


def test_run_with_an_unstable_closed_loop_fails(tmp_path):
    # the same opened loop with its pair moved to the right half-plane
    pole = 2 * np.pi * 3e6
    response = 1.001 * doublet_response() * (S**2 + 0.6 * pole * S + pole**2) / (S**2 - 0.6 * pole * S + pole**2)
    write_run(tmp_path, {1: two_pole_loop(0.8), 2: two_pole_loop(0.8), 3: response / (1 - response), 4: two_pole_loop(2.0)})
    assert stability.main(["--dir", str(tmp_path)]) == 1


def test_run_with_an_unreadable_loop_fails(tmp_path, capsys):
    response = 1.001 * comb_response()
    write_run(tmp_path, {1: two_pole_loop(0.8), 2: two_pole_loop(0.8), 3: response / (1 - response), 4: two_pole_loop(2.0)})
    assert stability.main(["--dir", str(tmp_path)]) == 1
    assert "no rational fit" in capsys.readouterr().err
