import math
import os
import subprocess
import sys

import numpy as np
import pytest
import tomllib

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import putratio_model as model  # noqa: E402
import run_model  # noqa: E402
import variation  # noqa: E402

UT = model.thermal_voltage(27)
KNOWN = model.Device(vt=0.45, n=1.4, beta=60e-6, theta=-0.3, ut=UT, theta2=0.2)
SQUARE = model.SquareLaw(beta=100e-6, vt=0.5)


def square_chain(standing=0.0, **tables):
    gm = model.GeometricMean(SQUARE, None, None, None, None, None, standing=standing)
    sd = model.SquarerDivider(SQUARE, None, None, None, None, None, standing=standing)
    return model.Chain(gm, sd, **tables)


# KNOWN ANSWERS
def test_square_law_chain_without_standing_current_is_exact():
    chain = square_chain()
    code = chain.calibrate()
    assert code == 16
    assert model.worst(chain.grid_errors(code)) < 1e-6


def test_square_law_loops_give_geometric_mean_and_square_over_divisor():
    chain = square_chain()
    assert chain.gm.solve(2e-6, 8e-6) == pytest.approx(4e-6, rel=1e-9)
    # Iw/2 at X and AZ/2 in the sums: (10/2)^2 / (5/2)
    assert chain.sd.solve(5e-6, 10e-6) == pytest.approx(10e-6, rel=1e-9)


def test_standing_current_turns_square_law_loop_high_at_unequal_inputs():
    low = square_chain().gm.solve(1e-6, 10e-6)
    high = square_chain(standing=1e-6).gm.solve(1e-6, 10e-6)
    assert high == pytest.approx(math.sqrt(2e-6 * 11e-6) - 1e-6, rel=1e-9)
    assert high > low


def test_device_inverse_matches_forward_law():
    currents = np.array([0.5e-6, 2e-6, 10e-6, 15e-6])
    assert KNOWN.current(KNOWN.vsg(currents)) == pytest.approx(currents, rel=1e-9)


def test_fit_recovers_known_parameters():
    currents = np.linspace(0.5e-6, 15e-6, 59)
    device, rms = model.fit_device(currents, KNOWN.vsg(currents), UT)
    assert rms < 1e-6
    assert device.vt == pytest.approx(KNOWN.vt, abs=2e-3)
    assert device.n == pytest.approx(KNOWN.n, rel=0.01)
    assert device.beta == pytest.approx(KNOWN.beta, rel=0.02)
    assert device.theta == pytest.approx(KNOWN.theta, abs=0.02)
    assert device.theta2 == pytest.approx(KNOWN.theta2, abs=0.02)


def test_loop_fit_recovers_an_offset_voltage():
    loop = model.GeometricMean(KNOWN, None, None, None, None, None, standing=1.4e-6, offset_voltage=0.5e-3)
    inputs = [(ix, iy) for ix in model.GRID for iy in model.GRID]
    measured = [loop.solve(ix, iy) for ix, iy in inputs]
    loop.offset_voltage = 0.0
    rms = model.fit_loop(loop, inputs, measured)
    assert loop.offset_voltage == pytest.approx(0.5e-3, abs=1e-6)
    assert rms < 1e-11


def test_calibration_removes_a_gain_error_of_two_percent():
    chain = square_chain()
    offsets = {"gm_z_out": 0.02}  # Iz 2 % high, the output 4 % high
    code = chain.calibrate(offsets=offsets)
    assert code == 12
    assert chain.output(5e-6, 5e-6, 5e-6, code, offsets) <= 5e-6 * (1 + 1 / 192)
    assert chain.output(5e-6, 5e-6, 5e-6, code + 1, offsets) > 5e-6 * (1 + 1 / 192)


def test_calibration_ends_at_code_zero_when_no_code_is_low_enough():
    assert square_chain().calibrate(offsets={"gm_z_out": 0.2}) == 0
    assert square_chain().calibrate(offsets={"gm_z_out": -0.2}) == 31


def test_output_is_cut_off_rather_than_negative():
    loop = model.SquarerDivider(KNOWN, None, None, None, None, None, standing=2e-6)
    assert loop.solve(5e-6, 0.1e-6) >= 0.0


def test_drain_table_gain_is_the_ratio_at_two_voltages():
    voltages = np.array([0.2, 0.6, 1.0])
    table = model.DrainTable(np.array([1e-6, 4e-6]), voltages, np.array([1 + 0.02 * (voltages - 0.6), 1 + 0.04 * (voltages - 0.6)]))
    assert table.gain(1e-6, 1.0, 0.6) == pytest.approx(1.008)
    assert table.gain(4e-6, 0.6, 1.0) == pytest.approx(1 / 1.016)
    assert table.gain(2e-6, 1.0, 0.6) == pytest.approx(1.012)  # halfway in log current
    assert table.gain(1e-6, 1.5, 0.6) == pytest.approx(1.008)  # held at the end


def test_drain_voltage_above_the_diode_lowers_the_loop_device_voltage():
    table = model.DrainTable(np.array([1e-6, 20e-6]), np.array([0.2, 1.6]), np.array([[0.98, 1.01], [0.98, 1.01]]))
    diode = float(KNOWN.vsg(5e-6))
    assert model.loop_vsg(KNOWN, table, 5e-6, None) == pytest.approx(diode)
    assert model.loop_vsg(KNOWN, table, 5e-6, diode + 0.5) < diode < model.loop_vsg(KNOWN, table, 5e-6, diode - 0.3)


def test_node_map_is_exact_on_its_grid_and_linear_in_log_current():
    first = np.array([1e-6, 10e-6])
    nodes = model.NodeMap(first, first, {"a": [[0.1, 0.2], [0.3, 0.4]]})
    assert nodes.at(10e-6, 1e-6)["a"] == pytest.approx(0.3)
    assert nodes.at(math.sqrt(10) * 1e-6, 1e-6)["a"] == pytest.approx(0.2)


def test_saved_chain_gives_the_same_output(tmp_path):
    chain = model.Chain(model.GeometricMean(KNOWN, None, None, None, None, None, standing=1.4e-6),
                        model.SquarerDivider(KNOWN, None, None, None, None, None, standing=1e-6, offset_voltage=1e-4))
    path = tmp_path / "model.json"
    model.save_chain(chain, path, corner="tt", code=chain.calibrate())
    loaded, extra = model.load_chain(path)
    assert extra == {"corner": "tt", "code": chain.calibrate()}
    assert loaded.output(10e-6, 2e-6, 5e-6, 16) == pytest.approx(chain.output(10e-6, 2e-6, 5e-6, 16), rel=1e-12)


# WORST AND CODE CHOICE IN BOTH ORDERS
def test_worst_takes_the_largest_magnitude_in_either_order():
    assert model.worst({"a": -3.0, "b": 2.0}) == 3.0
    assert model.worst({"a": 2.0, "b": -3.0}) == 3.0


def test_calibrated_code_is_the_last_one_below_vmid():
    held = [-1e-3 + 1e-4 * code for code in model.CODES]
    assert run_model.calibrated_code(held) == 10
    assert run_model.calibrated_code(list(reversed([1e-3 - 1e-4 * code for code in model.CODES]))) == 21


# MISMATCH AND NOISE
def flat_geometry(kind="nfet_01v8", w=2, l=4, gm_over_i=20.0, thermal=1e-26, flicker=1e-22, exponent=1.0):
    currents = np.array([1e-7, 1e-5])
    return variation.Geometry(kind, w, l, currents, np.full(2, gm_over_i), np.full(2, thermal), np.full(2, flicker), np.full(2, exponent))


def test_kit_threshold_mismatch_scales_with_area():
    # pfet_01v8_lvt at 10.89 mV um, one 10/8 device: 1.22 mV
    geometry = flat_geometry(kind="pfet_01v8_lvt", w=10, l=8)
    assert variation.threshold_sigma({"pfet_01v8_lvt": 10.89e-3}, geometry, 1) == pytest.approx(1.2175e-3, rel=1e-3)
    assert variation.threshold_sigma({"pfet_01v8_lvt": 10.89e-3}, geometry, 4) == pytest.approx(1.2175e-3 / 2, rel=1e-3)


def test_threshold_shift_lowers_a_copy_and_raises_what_its_diode_feeds():
    geometries = {"x_unit": flat_geometry(gm_over_i=20.0)}
    diode, copy, loop = (next(s for s in variation.sources() if s.name == name) for name in ("gm_x_diode", "gm_x_copy", "gm_loop_x"))
    point = {"ix": 4e-6, "gm_x": 5e-6}
    assert variation.offsets_for([1e-3], [copy], geometries, point) == {"gm_x_in": pytest.approx(-0.02)}
    raised = variation.offsets_for([1e-3], [diode], geometries, point)
    assert raised == {"gm_x_in": pytest.approx(0.02), "gm_qx_g": pytest.approx(0.02), "gm_qx_3": pytest.approx(0.02)}
    assert variation.offsets_for([1e-3], [loop], geometries, point) == {"gm_vt_x": pytest.approx(1e-3)}


def test_noise_fit_recovers_thermal_flicker_and_exponent():
    frequencies = np.logspace(1, 6, 11)
    density = np.sqrt(4e-26 + 3e-20 / frequencies**0.9)
    thermal, flicker, exponent = variation.fit_current_noise(frequencies, density)
    assert thermal == pytest.approx(4e-26, rel=0.02)
    assert flicker == pytest.approx(3e-20, rel=0.02)
    assert exponent == pytest.approx(0.9, abs=0.01)


def test_noise_fit_refuses_an_empty_or_negative_spectrum():
    with pytest.raises(model.ModelError):
        variation.fit_current_noise([10, 100, 1000, 10000], [1e-12, -1e-12, 1e-13, 1e-13])
    with pytest.raises(model.ModelError):
        variation.fit_current_noise([10, 100], [1e-12, 1e-13])


def test_kit_mismatch_reads_the_global_model_file(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
                      "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n"
                      "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT\n")
    header = tmp_path / "header.spice"
    header.write_text(f".param mismatch_factor=1\n.include {models}\n")
    assert run_model.kit_mismatch(str(header)) == {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3, "pfet_01v8_lvt": 1.089e-2}
    header.write_text(f".include {models}\n")
    with pytest.raises(run_model.BenchError):
        run_model.kit_mismatch(str(header))


def test_block_response_is_taken_over_its_lowest_frequency():
    lines = "".join(f"sd_re_{k} = {2.0 if k < 20 else 1.0}\nsd_im_{k} = 0\n" for k in range(run_model.AC_POINTS))
    response = run_model.transfer(lines, "sd")
    assert abs(response(10.0)) == pytest.approx(1.0)
    assert abs(response(1e7)) == pytest.approx(0.5)


# BLOCK RUNS THROUGH THE CORE
def subcircuit_ports(cell):
    with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == [".subckt", cell]:
                return fields[2:]
    raise AssertionError(f"no subcircuit {cell}")


def instances(deck, cell):
    return [line.split()[1:-1] for line in deck.splitlines() if line.split() and line.split()[-1] == cell]


BLOCK_DECKS = [
    lambda: run_model.gm_block_deck("h", "n"),
    lambda: run_model.sd_block_deck("h", "n"),
    lambda: run_model.calibration_path_deck("h", "n"),
    lambda: run_model.trim_deck("h", "n", 1.8),
    lambda: run_model.output_deck("h", "n", 1.8),
]


@pytest.mark.parametrize("build", BLOCK_DECKS)
def test_block_runs_connect_every_port(build):
    deck = build()
    for cell in ("core", "trim_dac", "mirror_out", "mirror_in", "mirror_w", "bias"):
        for nodes in instances(deck, cell):
            assert len(nodes) == len(subcircuit_ports(cell)), cell
    for nodes in instances(deck, "core"):
        connected = dict(zip(subcircuit_ports("core"), nodes))
        assert connected["GDX"] == connected["FGX"] and connected["SDX"] == connected["FSX"]
        assert connected["GDY"] == connected["FGY"] and connected["SD3"] == connected["FSQ"]
        assert connected["GD3"] == connected["FZG"] and connected["GG"] == connected["FMY"]


def test_model_bench_lists_every_block_it_simulates():
    with open(os.path.join(ROOT, "signoff", "putratio.toml"), "rb") as handle:
        config = tomllib.load(handle)
    listed = next(bench["cell"] for bench in config["bench"] if bench["name"] == "model")
    decks = [build() for build in BLOCK_DECKS]
    with open(os.path.join(ROOT, "cells", "putratio.spice")) as handle:
        decks.append(handle.read())
    used = {line.split()[-1] for deck in decks for line in deck.splitlines() if line[:1].lower() == "x"}
    assert used & set(config["library"]["cells"]) == set(listed)


def test_device_runs_copy_the_core_device_sizes():
    def sizes(text, name):
        fields = next(line.split() for line in text.splitlines() if line.split()[:1] == [name])
        values = dict(field.split("=") for field in fields[6:] if "=" in field)
        return fields[5], {key: float(value) for key, value in values.items()}

    # the core rounds some perimeters to 0.1 um
    def same(text, name, drawn, drawn_name):
        kind, values = sizes(text, name)
        drawn_kind, drawn_values = sizes(drawn, drawn_name)
        return kind == drawn_kind and values == pytest.approx(drawn_values, abs=0.05)

    cells = {}
    for cell in ("core", "bias"):
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
            cells[cell] = handle.read()
    core = cells["core"]
    deck = run_model.device_deck("h", "n", 1.8)
    assert same(deck, "xmd", core, "XGMX")
    assert same(deck, "xpc", core, "XSMY")
    assert same(deck, "xgm_sink", core, "XGSX")
    assert same(deck, "xsd_sink", core, "XSSX")
    for copy in ("XYQG", "XSAG"):
        assert same(deck, "xunitc", core, copy), copy
    for copy in ("XXQ3", "XXO1"):
        assert same(deck, "xx_unitc", core, copy), copy
    for copy in ("XWQG", "XWH1", "XWFX1", "XWR1"):
        assert same(deck, "xw_unitc", core, copy), copy
    assert same(deck, "xgeneratorc", core, "XGZG")
    assert same(deck, "xoutputc", core, "XSOG")
    assert same(deck, "xoutputc", core, "XSH1")
    geometries = run_model.geometry_deck("h", "n")
    assert same(geometries, "xloop", core, "XGM3")
    assert same(geometries, "xunit", core, "XYD1")
    assert same(geometries, "xx_unit", core, "XXD1")
    assert same(geometries, "xw_unit", core, "XWD1")
    assert same(geometries, "xgenerator", core, "XGZD")
    assert same(geometries, "xoutput", core, "XSO1")
    assert same(geometries, "xgm_sink", core, "XGSY")
    assert same(geometries, "xsd_sink", core, "XSSO")
    assert same(geometries, "xbias_unit", cells["bias"], "XMR1")
    assert same(geometries, "xrounding", core, "XWRS1")
    assert same(geometries, "xfeeder_gm", core, "XGFP")
    assert same(geometries, "xfeeder_sdx", core, "XSFP")
    assert same(geometries, "xfeeder_sdq", core, "XSFQ")


def test_follower_runs_copy_the_core_gate_networks():
    def fields(text, name):
        return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])

    with open(os.path.join(ROOT, "cells", "core.spice")) as handle:
        core = handle.read()
    deck = run_model.follower_deck("h", "n")
    for name, capacitor, resistor in (("gm_feeder_p", "XGCX", "XGRX"), ("gm_feeder_q", "XGCY", "XGRY"),
                                      ("sd_feeder_p", "XSCX", "XSRX"), ("sd_feeder_q", "XSC3", None)):
        assert fields(deck, f"x{name}c")[3:] == fields(core, capacitor)[3:], name
        if resistor:
            drawn = fields(core, resistor)
            assert drawn[2:5] == ["VSS", "VDD", "VDD"], resistor
            assert fields(deck, f"x{name}r")[5:] == drawn[5:], name
        else:
            assert fields(core, capacitor)[2] == "VDD"
            assert fields(deck, f"x{name}c")[2] == "vdd"


# CORE TOPOLOGY AS THE MODEL TAKES IT
def core_devices():
    with open(os.path.join(ROOT, "cells", "core.spice")) as handle:
        rows = [line.split() for line in handle if line[:1] == "X"]
    return [dict(name=row[0], drain=row[1], gate=row[2], source=row[3], kind=row[5],
                 size=tuple(float(field.split("=")[1]) for field in row[6:8])) for row in rows]


# legs under each sum node, by gate net and size, and the loop node above its cascode; FZG is GD3 one
# level up
SUM_NODES = {
    "XOC": ("GDX", {("XIN", "x_unit"): 4, ("VBN", "gm_sink"): 1}),
    "YOC": ("GDY", {("YIN", "unit"): 4, ("VBN", "gm_sink"): 1}),
    "GGK": ("GG", {("XIN", "x_unit"): 1, ("YIN", "unit"): 1, ("FZG", "generator"): 1, ("VBN", "gm_sink"): 1}),
    "GZD": ("GD3", {("XIN", "x_unit"): 1, ("YIN", "unit"): 1, ("GD3", "generator"): 1, ("VBN", "gm_sink"): 1}),
    "WHC": ("SDX", {("WIN", "w_unit"): 4, ("VBN", "sd_sink"): 1}),
    "SGK": ("SG", {("AZ", "unit"): 1, ("SOD", "output"): 1, ("WIN", "w_unit"): 1, ("VBN", "sd_sink"): 1}),
    "S3K": ("SD3", {("AZ", "unit"): 1, ("SOD", "output"): 1, ("WIN", "w_unit"): 1, ("VBN", "sd_sink"): 1}),
    "SOC": ("SOD", {("SOD", "output"): 4, ("VBN", "sd_sink"): 1}),
}
# diode of each copied current: the node its units sit at, their number and size
DIODES = {"XIN": ("XMC", 4, "x_unit"), "YIN": ("YMC", 4, "unit"), "AZ": ("SAC", 4, "unit"), "WIN": ("WMC", 8, "w_unit"),
          "GD3": ("GZD", 1, "generator"), "SOD": ("SOC", 4, "output")}


def drawn_size(table):
    sizes = {**{name: entry[:2] for name, entry in run_model.UNITS.items()}, **run_model.SINKS}
    return tuple(float(value) for value in sizes[table])


def test_sum_node_legs_are_the_ones_the_model_sums():
    devices = core_devices()
    for node, (above, legs) in SUM_NODES.items():
        drawn = {}
        for device in devices:
            if device["drain"] == node and device["source"] == "VSS":
                drawn[(device["gate"], device["size"])] = drawn.get((device["gate"], device["size"]), 0) + 1
        assert drawn == {(gate, drawn_size(table)): count for (gate, table), count in legs.items()}, node
        cascodes = [device for device in devices if device["source"] == node]
        assert [(c["gate"], c["drain"]) for c in cascodes] == [("VCL", above)], node


def test_every_copy_is_referred_to_its_diode_at_the_diode_cascode_source():
    devices = core_devices()
    for gate, (node, units, table) in DIODES.items():
        diode = [device for device in devices if device["gate"] == gate and device["drain"] == node]
        assert len(diode) == units and {device["size"] for device in diode} == {drawn_size(table)}, gate
        cascode = [device for device in devices if device["source"] == node]
        assert len(cascode) == 1 and cascode[0]["gate"] == "VCL" and cascode[0]["drain"] == gate, gate


def test_block_runs_record_nets_of_the_core():
    nets = {net for device in core_devices() for net in (device["drain"], device["gate"], device["source"])}
    for node in run_model.GM_NODES + run_model.GM_PORTS + run_model.SD_NODES + run_model.SD_PORTS:
        assert node.upper() in nets, node
    assert "VCL" in subcircuit_ports("core")


def flat_table(currents):
    return model.DrainTable(np.array(currents), np.array([0.05, 1.35]), np.ones((len(currents), 2)))


def recorded_nodes(names, voltage=0.4):
    axis = np.array([1e-7, 1e-4])
    return model.NodeMap(axis, axis, {name: np.full((2, 2), voltage) for name in names})


def test_loops_read_only_the_nodes_that_the_block_runs_record():
    sink = model.SinkTable(np.array([0.05, 1.35]), np.array([1.4e-6, 1.4e-6]))
    gm = model.GeometricMean(KNOWN, flat_table([1e-7, 1e-4]), flat_table([1e-8, 1e-4]), flat_table([1e-8, 1e-4]), sink,
                             recorded_nodes(run_model.GM_NODES + run_model.GM_PORTS))
    assert gm.solve(2e-6, 8e-6) > 0
    sd = model.SquarerDivider(KNOWN, flat_table([1e-7, 1e-4]), flat_table([1e-8, 1e-4]), flat_table([1e-9, 1e-4]), sink,
                              recorded_nodes(run_model.SD_NODES + run_model.SD_PORTS))
    assert sd.solve(5e-6, 10e-6) > 0


# BAD INPUT MUST FAIL
def test_garbled_ngspice_value_raises():
    with pytest.raises(run_model.BenchError):
        run_model.read_values("vsg_0 = 6.1e-01\nvsg_1 = 6.2.3e-01\n", ["vsg_0", "vsg_1"])


def test_missing_or_repeated_value_raises():
    with pytest.raises(run_model.BenchError):
        run_model.read_values("vsg_0 = 6.1e-01\n", ["vsg_0", "vsg_1"])
    with pytest.raises(run_model.BenchError):
        run_model.read_values("vsg_0 = 6.1e-01\nvsg_0 = 6.2e-01\n", ["vsg_0"])


def test_non_finite_value_raises():
    with pytest.raises(run_model.BenchError):
        run_model.read_values("vsg_0 = nan\n", ["vsg_0"])


def test_every_code_above_vmid_raises():
    with pytest.raises(run_model.BenchError):
        run_model.calibrated_code([1e-3] * 32)


def test_short_or_bad_sweep_raises():
    with pytest.raises(model.ModelError):
        model.fit_device([1e-6, 2e-6], [0.6, 0.7], UT)
    with pytest.raises(model.ModelError):
        model.fit_device(np.linspace(1e-6, 9e-6, 9), [0.6] * 8 + [float("nan")], UT)


def test_bench_without_signoff_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    script = os.path.join(os.path.dirname(__file__), "..", "model", "run_model.py")
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "agreement_fs_pct" not in result.stdout


def test_reading_error_scales_full_scale_error_by_the_ideal_output():
    errors = run_model.reading({(10e-6, 10e-6): 1.0, (1e-6, 2e-6): -0.5})
    assert errors[(10e-6, 10e-6)] == pytest.approx(1.0)
    assert errors[(1e-6, 2e-6)] == pytest.approx(-25.0)
