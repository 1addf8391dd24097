import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from putratio_model import (  # noqa: E402
    CODES, FULL_SCALE, GRID, IW, MID_CODE, Chain, DrainTable, GeometricMean, ModelError, NodeMap, SinkTable,
    SquarerDivider, Table, TrimTable, fit_device, fit_loop, save_chain, thermal_voltage, worst,
)
from variation import (  # noqa: E402
    POINT, SAMPLES, Geometry, budget, fit_current_noise, mismatch_parts, mismatch_spread, output_noise,
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SWEEP = [0.5e-6 + 0.25e-6 * k for k in range(59)]

# DEVICE TABLES
LOOP_CURRENTS = [1e-6, 2e-6, 4e-6, 7e-6, 11e-6, 16e-6]
LOOP_VSD = [0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.35, 1.5]
# the legs sit 40 to 80 mV above VDSAT, on the knee, so the steps are fine there
UNIT_VD = [0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.225, 0.25, 0.275, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35]
UNITS = {
    # name: (w, l, per-unit currents)
    "unit": (8, 4, [0.1e-6, 0.2e-6, 0.4e-6, 0.7e-6, 1e-6, 1.5e-6, 2e-6, 2.75e-6, 3.5e-6]),  # Y and AZ units
    "x_unit": (12, 6, [0.1e-6, 0.2e-6, 0.4e-6, 0.7e-6, 1e-6, 1.5e-6, 2e-6, 2.75e-6, 3.5e-6]),  # X units
    "w_unit": (16, 8, [0.3e-6, 0.45e-6, 0.6e-6, 0.8e-6, 1e-6, 1.25e-6, 1.5e-6]),  # W mirror units, Iw/8 each
    "generator": (8, 2, [0.3e-6, 0.5e-6, 0.8e-6, 1.2e-6, 2e-6, 3e-6, 4.5e-6, 6e-6]),       # Iz generator
    "output": (4, 2, [0.02e-6, 0.05e-6, 0.1e-6, 0.2e-6, 0.4e-6, 0.7e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6, 3.5e-6]),  # squarer/divider output generator
}
SINKS = {"gm_sink": (13.9, 16), "sd_sink": (9.2, 16)}

# SIZES FOR MISMATCH AND NOISE
GEOMETRIES = {
    # name: (kit device, w, l, per-unit currents)
    "loop": ("pfet_01v8_lvt", 20, 8, [1e-6, 3e-6, 12e-6]),
    "unit": ("nfet_01v8", 8, 4, [0.1e-6, 0.4e-6, 1.2e-6, 3e-6]),
    "x_unit": ("nfet_01v8", 12, 6, [0.1e-6, 0.4e-6, 1.2e-6, 3e-6]),
    "w_unit": ("nfet_01v8", 16, 8, [0.5e-6, 0.8e-6, 1.25e-6]),
    "generator": ("nfet_01v8", 8, 2, [0.4e-6, 2e-6, 6e-6]),
    "output": ("nfet_01v8", 4, 2, [0.1e-6, 0.8e-6, 3e-6]),
    "gm_sink": ("nfet_01v8", 13.9, 16, [0.7e-6, 1.4e-6, 2.8e-6]),
    "sd_sink": ("nfet_01v8", 9.2, 16, [0.5e-6, 1e-6, 2e-6]),
    "bias_unit": ("nfet_01v8", 4, 4, [0.6e-6, 1.25e-6, 2.5e-6]),
    "rounding": ("nfet_01v8", 1, 3.5, [0.01e-6, 0.03e-6, 0.08e-6]),
    "feeder_gm": ("pfet_01v8", 32, 1, [4e-6, 12e-6, 25e-6]),
    "feeder_sdx": ("pfet_01v8", 12, 1, [3e-6, 8e-6, 16e-6]),
    "feeder_sdq": ("pfet_01v8", 64, 1, [3e-6, 10e-6, 25e-6]),
    "dac_unit": ("pfet_01v8", 5.3, 4, [0.03e-6, 0.2e-6, 0.5e-6]),
    "cal_copy": ("pfet_01v8", 32, 8, [1.25e-6, 2.5e-6, 5e-6]),
    "out_mirror": ("pfet_01v8", 32, 2, [0.3e-6, 3e-6, 12e-6]),
}
NOISE_POINTS = 11  # dec 2 from 10 Hz to 1 MHz
AC_POINTS = 25     # dec 4 from 10 Hz to 10 MHz

# BLOCK GRIDS
GM_NODES = ["gp", "gq", "ggk", "gzd", "gzc", "xmc", "ymc", "xoc", "yoc"]
GM_PORTS = ["gdx", "gdy", "gd3"]
SD_NODES = ["sp", "sq", "sod", "sgk", "s3k", "soc", "sac", "wmc", "whc", "shc"]
SD_PORTS = ["sdx", "sd3"]
SD_IW = [5e-6, 7.5e-6, 10e-6]
# dense where the output diode turns on, since the nodes under it jump there
SD_AZ = [0.8e-6, 1e-6, 1.2e-6, 1.3e-6, 1.4e-6, 1.5e-6, 1.6e-6, 1.7e-6, 1.8e-6, 2e-6, 2.25e-6, 2.5e-6, 2.75e-6, 3e-6, 3.5e-6,
         4e-6, 5e-6, 6.5e-6, 8e-6, 9e-6, 10e-6, 11e-6]
CAL_IW = [5e-6, 7.5e-6, 10e-6]
OUTH_LIMIT = 11e-6  # half of 20 uA out at Iw = 5 uA, and 10 % over
TRIM_IZ = [1e-6, 2.5e-6, 5e-6, 10e-6]
OUT_LEVELS = [0.25e-6, 0.5e-6, 1e-6, 2e-6, 3.5e-6, 5e-6, 7.5e-6, 10e-6, 12.5e-6, 15e-6]

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

INPUTS = """* INPUTS FROM IDEAL SOURCES THROUGH 1 GOHM || 1 PF
ix 0 nx dc {ix}
iy 0 ny dc {iy}
iw 0 nw dc {iw}
ib 0 nb dc 5u
rx nx 0 1g
cx nx 0 1p
ry ny 0 1g
cy ny 0 1p
rw nw 0 1g
cw nw 0 1p
rb nb 0 1g
cb nb 0 1p
vmx nx pinx 0
vmy ny piny 0
vmw nw pinw 0

* OUTPUT LOAD
rout pinout nout 1k
cout pinout 0 1p
vout nout 0 0.9
"""


class BenchError(Exception):
    pass


# NGSPICE
def run_ngspice(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "aborted" in lowered or "fatal" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    return log


def read_values(log, names):
    """Scalars that the deck printed as 'name = value', every one of them required."""
    found = {}
    for match in re.finditer(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})\s*$", log, flags=re.MULTILINE | re.IGNORECASE):
        found.setdefault(match.group(1).lower(), []).append(match.group(2))
    values = {}
    for name in names:
        matches = found.get(name.lower(), [])
        if len(matches) != 1:
            raise BenchError(f"{len(matches)} values of {name} in the log, expected 1")
        value = float(matches[0])
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        values[name] = value
    return values


def printed(name, expression):
    return f"let {name} = {expression}\nprint {name}\n"


def deck_head(title, header, netlist, top=True):
    lines = [title, f".include {header}", f".include {netlist}"]
    if top:
        lines.append(f".include {os.path.abspath('cells/putratio.spice')}")
    lines += ["", "vdd vdd 0 {vdd}", ""]
    return "\n".join(lines) + "\n"


def logic_sources(cal, code):
    lines = ["* LOGIC LEVELS", f"vcal cal 0 {'{vdd}' if cal else 0}", "vhold hold 0 {vdd}", "vstrobe strobe 0 0"]
    lines += [f"vt{bit} t{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(5)]
    return "\n".join(lines) + "\n"


def code_alters(code, vdd):
    return [f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]


DUT = "\nxdut vdd 0 pinx piny pinw pinout nb cal hold strobe t0 t1 t2 t3 t4 cmp iwok putratio\n"


def bias_lines():
    return """* BIAS BLOCK FROM 5 UA THROUGH 1 GOHM || 1 PF
ib 0 nb dc 5u
rb nb 0 1g
cb nb 0 1p
xbias vdd 0 nb vb vbs vcl vcp vbp vmid bias
"""


# DEVICE RUNS
def device_deck(header, netlist, vdd):
    text = deck_head("model device runs: loop device law, drain-voltage tables and sinks", header, netlist, top=False)
    text += f"""* LOOP DEVICE AS A DIODE
xmd d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
idiode d 0 dc 1u

* LOOP DEVICE COPY AGAINST ITS SOURCE-DRAIN VOLTAGE
xpd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpc pc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
ipd pd 0 dc 1u
vpc pc 0 1

* NFET UNITS, A DIODE AND A COPY EACH
"""
    for name, (w, l, _) in UNITS.items():
        area = w * 0.29
        text += f"x{name}d {name}d {name}d 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l} ad={area:g} as={area:g} pd={2 * w + 0.58:g} ps={2 * w + 0.58:g}\n"
        text += f"x{name}c {name}c {name}d 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l} ad={area:g} as={area:g} pd={2 * w + 0.58:g} ps={2 * w + 0.58:g}\n"
        text += f"i{name} 0 {name}d dc 1u\nv{name} {name}c 0 0.5\n"
    text += "\n" + bias_lines() + "\n* STANDING-CURRENT SINKS\n"
    for name, (w, l) in SINKS.items():
        area = w * 0.29
        text += f"x{name} {name} nb 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l} ad={area:g} as={area:g} pd={2 * w + 0.58:g} ps={2 * w + 0.58:g}\n"
        text += f"v{name} {name} 0 0.5\n"
    text += "\n.control\nset num_threads=1\n"
    for k, current in enumerate(SWEEP):
        text += f"alter idiode dc = {current:.6e}\nop\n" + printed(f"vsg_{k}", "v(vdd) - v(d)")
    for i, current in enumerate(LOOP_CURRENTS):
        text += f"alter ipd dc = {current:.6e}\n"
        for j, vsd in enumerate(LOOP_VSD):
            text += f"alter vpc dc = {vdd - vsd:.6f}\nop\n" + printed(f"loop_{i}_{j}", f"i(vpc) / {current:.6e}")
    for name, (_, _, currents) in UNITS.items():
        for i, current in enumerate(currents):
            text += f"alter i{name} dc = {current:.6e}\n"
            for j, vd in enumerate(UNIT_VD):
                text += f"alter v{name} dc = {vd}\nop\n" + printed(f"{name}_{i}_{j}", f"-i(v{name}) / {current:.6e}")
    for j, vd in enumerate(UNIT_VD):
        text += "".join(f"alter v{name} dc = {vd}\n" for name in SINKS) + "op\n"
        text += "".join(printed(f"{name}_{j}", f"-i(v{name})") for name in SINKS)
    return text + ".endc\n.end\n"


def device_runs(folder, header, netlist, vdd, temp):
    log = run_ngspice(folder, "devices", device_deck(header, netlist, vdd))
    names = [f"vsg_{k}" for k in range(len(SWEEP))]
    names += [f"loop_{i}_{j}" for i in range(len(LOOP_CURRENTS)) for j in range(len(LOOP_VSD))]
    for name, (_, _, currents) in UNITS.items():
        names += [f"{name}_{i}_{j}" for i in range(len(currents)) for j in range(len(UNIT_VD))]
    names += [f"{name}_{j}" for name in SINKS for j in range(len(UNIT_VD))]
    values = read_values(log, names)

    device, rms = fit_device(SWEEP, [values[f"vsg_{k}"] for k in range(len(SWEEP))], thermal_voltage(temp))
    clm = DrainTable(np.array(LOOP_CURRENTS), np.array(LOOP_VSD),
                     np.array([[values[f"loop_{i}_{j}"] for j in range(len(LOOP_VSD))] for i in range(len(LOOP_CURRENTS))]))
    units = {
        name: DrainTable(np.array(currents), np.array(UNIT_VD),
                         np.array([[values[f"{name}_{i}_{j}"] for j in range(len(UNIT_VD))] for i in range(len(currents))]))
        for name, (_, _, currents) in UNITS.items()
    }
    sinks = {name: SinkTable(np.array(UNIT_VD), np.array([values[f"{name}_{j}"] for j in range(len(UNIT_VD))])) for name in SINKS}
    return device, rms, clm, units, sinks


# MISMATCH AND NOISE OF EACH SIZE
def geometry_deck(header, netlist):
    text = deck_head("model device runs: gm/I and drain-current noise of every size in the IP", header, netlist, top=False)
    for name, (kind, w, l, _) in GEOMETRIES.items():
        rail = "0" if kind.startswith("nfet") else "vdd"
        area = w * 0.29
        text += f"x{name} g{name} g{name} {rail} {rail} sky130_fd_pr__{kind} w={w} l={l} ad={area:g} as={area:g} pd={2 * w + 0.58:g} ps={2 * w + 0.58:g}\n"
        text += f"i{name} 0 g{name} dc 1u ac 1\n" if rail == "0" else f"i{name} g{name} 0 dc 1u ac 1\n"
    text += "\n.control\nset num_threads=1\n"
    for name, (_, _, _, currents) in GEOMETRIES.items():
        for k, current in enumerate(currents):
            text += f"alter i{name} dc = {current:.6e}\nop\n" + printed(f"v{name}_{k}", f"v(g{name})")
            text += f"alter i{name} dc = {1.05 * current:.6e}\nop\n" + printed(f"w{name}_{k}", f"v(g{name})")
            # the spectrum is the plot made just before the integrated noise
            text += f"alter i{name} dc = {current:.6e}\nnoise v(g{name}) i{name} dec 2 10 1meg\nsetplot previous\n"
            text += "".join(printed(f"n{name}_{k}_{f}", f"inoise_spectrum[{f}]") for f in range(NOISE_POINTS))
    return text + ".endc\n.end\n"


def geometry_runs(folder, header, netlist):
    log = run_ngspice(folder, "geometries", geometry_deck(header, netlist))
    frequencies = np.logspace(1, 6, NOISE_POINTS)
    geometries = {}
    for name, (kind, w, l, currents) in GEOMETRIES.items():
        gm_over_i, thermal, flicker, exponent = [], [], [], []
        for k in range(len(currents)):
            values = read_values(log, [f"v{name}_{k}", f"w{name}_{k}"] + [f"n{name}_{k}_{f}" for f in range(NOISE_POINTS)])
            step = abs(values[f"w{name}_{k}"] - values[f"v{name}_{k}"])
            if step <= 0:
                raise BenchError(f"{name}: gate voltage does not move with current")
            gm_over_i.append(math.log(1.05) / step)
            parts = fit_current_noise(frequencies, [values[f"n{name}_{k}_{f}"] for f in range(NOISE_POINTS)])
            thermal.append(parts[0])
            flicker.append(parts[1])
            exponent.append(parts[2])
        geometries[name] = Geometry(kind, w, l, np.array(currents), np.array(gm_over_i), np.array(thermal),
                                    np.array(flicker), np.array(exponent))
    return geometries


# network on each feeder gate, as drawn in the core: capacitor (w, l) to a triode
# pfet (w, l) whose source is VDD and gate VSS, or straight to VDD
FOLLOWER_NETWORKS = {
    "gm_feeder_p": ((65, 65), (6, 1)),
    "gm_feeder_q": ((85, 85), (6, 1)),
    "sd_feeder_p": ((50, 50), (1.5, 1.2)),
    "sd_feeder_q": ((60, 60), None),
}


def follower_deck(header, netlist):
    text = deck_head("model device runs: series resistance and capacitance on the feeder gates", header, netlist, top=False)
    for name, ((w, l), resistor) in FOLLOWER_NETWORKS.items():
        plate = f"m{name}" if resistor else "vdd"
        text += f"x{name}c c{name} {plate} sky130_fd_pr__cap_mim_m3_1 w={w} l={l}\n"
        if resistor:
            rw, rl = resistor
            text += (f"x{name}r m{name} 0 vdd vdd sky130_fd_pr__pfet_01v8 w={rw:g} l={rl:g} ad={rw * 0.29:g} as={rw * 0.29:g} "
                     f"pd={2 * rw + 0.58:g} ps={2 * rw + 0.58:g}\n")
        text += f"v{name} c{name} 0 dc 0 ac 1\n"
    text += "\n.control\nset num_threads=1\nac lin 1 1meg 1meg\n"
    for name in FOLLOWER_NETWORKS:
        text += printed(f"{name}_re", f"real(v{name}#branch)") + printed(f"{name}_im", f"imag(v{name}#branch)")
    return text + ".endc\n.end\n"


def follower_runs(folder, header, netlist):
    """Series resistance and capacitance of each feeder gate's network at 1 MHz."""
    log = run_ngspice(folder, "followers", follower_deck(header, netlist))
    values = read_values(log, [f"{name}_{part}" for name in FOLLOWER_NETWORKS for part in ("re", "im")])
    networks = {}
    for name in FOLLOWER_NETWORKS:
        # the source's branch current flows into its positive node, so the network draws the negative of it
        current = -complex(values[f"{name}_re"], values[f"{name}_im"])
        if current == 0:
            raise BenchError(f"{name}: no current into the feeder gate network")
        impedance = 1 / current
        resistance = impedance.real
        capacitance = -1 / (2 * math.pi * 1e6 * impedance.imag) if impedance.imag != 0 else 0.0
        if resistance < 0 or capacitance <= 0:
            raise BenchError(f"{name}: network is not a resistance in series with a capacitance")
        networks[name] = (resistance, capacitance)
    return networks


def kit_mismatch(header):
    """Threshold mismatch coefficients (V um) of the kit devices, read from the model files that the header includes."""
    with open(header) as handle:
        text = handle.read()
    factor = re.search(r"\.param\s+mismatch_factor\s*=\s*(" + NUMBER + ")", text, flags=re.IGNORECASE)
    files = re.findall(r"^\.include\s+(\S*models_global\.spice)", text, flags=re.MULTILINE | re.IGNORECASE)
    if factor is None or len(files) != 1:
        raise BenchError("header names no mismatch factor or no global model file")
    with open(files[0]) as handle:
        models = handle.read()
    coefficients = {}
    for kind in {entry[0] for entry in GEOMETRIES.values()}:
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}\s*=\s*({NUMBER})", models)
        if match is None:
            raise BenchError(f"no threshold mismatch coefficient for {kind}")
        coefficients[kind] = float(match.group(1)) * float(factor.group(1))
    return coefficients


# CORE BLOCK RUNS
def load_lines():
    return """* IZ AND OUTH ON THEIR OWN LOADS
* The trim DAC at code 16 and the output mirror hold IZ and OUTH at every
* corner and current, and the zero-volt sources read what the core sinks.
vz iz izd 0
xdac vdd 0 izd dac_out 0 0 0 0 vdd trim_dac
vdac dac_out 0 {vdd/2}
voh oh ohd 0
xout vdd 0 vcp 0 ohd out_pin out_cmp mirror_out
vpin out_pin 0 0.9
vcmp out_cmp 0 {vdd/2}
"""


def core_lines(ac=""):
    def small_signal(name):
        return " ac 1" if name == ac else ""

    return f"""* CORE WITH IDEAL PORT CURRENTS
xcore vdd 0 vb vbs vcl nb xin yin win iz az oh rd fx fy gdx gdx gdy gdy sdx sdx sd3 sd3 gd3 gd3 gg gg core
isx 0 xin dc 5u
isy 0 yin dc 5u
isw 0 win dc {IW:g}
iaz 0 az dc 5u{small_signal("iaz")}

{load_lines()}
* REPLICA AND REFERENCE LEGS
* they leave the core and feed nothing back, so mid-rail keeps their cascodes
* in saturation at every corner
vrd rd 0 {{vdd/2}}
vfx fx 0 {{vdd/2}}
vfy fy 0 {{vdd/2}}
"""


def node_prints(tag, inner, ports):
    text = "".join(printed(f"v{node}_{tag}", f"v(xcore.{node})") for node in inner)
    return text + "".join(printed(f"v{node}_{tag}", f"v({node})") for node in ports)


def gm_block_deck(header, netlist):
    text = deck_head("model block: geometric-mean loop of the core with ideal input currents", header, netlist, top=False)
    text += bias_lines() + "\n" + core_lines() + "\n.control\nset num_threads=1\n"
    for i, ix in enumerate(GRID):
        for j, iy in enumerate(GRID):
            text += f"alter isx dc = {ix:g}\nalter isy dc = {iy:g}\nop\n" + printed(f"gm_{i}_{j}", "-i(vz)")
            text += node_prints(f"{i}_{j}", GM_NODES, GM_PORTS)
    return text + ".endc\n.end\n"


def transfer_lines(name, source):
    """Small-signal response of a block from its ac input to the current in a zero-volt source."""
    text = f"ac dec 4 10 10meg\nlet h = {source}#branch\n"
    for k in range(AC_POINTS):
        text += printed(f"{name}_re_{k}", f"real(h[{k}])") + printed(f"{name}_im_{k}", f"imag(h[{k}])")
    return text


def sd_block_deck(header, netlist):
    text = deck_head("model block: squarer/divider loop of the core with ideal input currents", header, netlist, top=False)
    text += bias_lines() + "\n" + core_lines(ac="iaz") + "\n.control\nset num_threads=1\n"
    for i, iw in enumerate(SD_IW):
        text += f"alter isw dc = {iw:g}\n"
        for j, iaz in enumerate(SD_AZ):
            text += f"alter iaz dc = {iaz:g}\nop\n" + printed(f"sd_{i}_{j}", "-i(voh)")
            text += node_prints(f"{i}_{j}", SD_NODES, SD_PORTS)
    # Iz at (10, 2) is near 4.5 uA, and code 16 copies it to AZ
    text += f"alter isw dc = {POINT[2]:g}\nalter iaz dc = 4.5u\n" + transfer_lines("sd", "voh")
    return text + ".endc\n.end\n"


def node_map(values, first, second, nodes):
    return NodeMap(np.array(first), np.array(second),
                   {node: [[values[f"v{node}_{i}_{j}"] for j in range(len(second))] for i in range(len(first))] for node in nodes})


def loop_runs(folder, header, netlist, device, clm, units, sinks):
    log = run_ngspice(folder, "gm_block", gm_block_deck(header, netlist))
    nodes = GM_NODES + GM_PORTS
    names = [f"gm_{i}_{j}" for i in range(len(GRID)) for j in range(len(GRID))]
    names += [f"v{node}_{i}_{j}" for node in nodes for i in range(len(GRID)) for j in range(len(GRID))]
    values = read_values(log, names)
    gm = GeometricMean(device, clm, units["unit"], units["generator"], sinks["gm_sink"], node_map(values, GRID, GRID, nodes),
                       x_unit=units["x_unit"])
    inputs = [(ix, iy) for ix in GRID for iy in GRID]
    gm_measured = [values[f"gm_{i}_{j}"] for i in range(len(GRID)) for j in range(len(GRID))]
    gm_rms = fit_loop(gm, inputs, gm_measured)

    log = run_ngspice(folder, "sd_block", sd_block_deck(header, netlist))
    nodes = SD_NODES + SD_PORTS
    names = [f"sd_{i}_{j}" for i in range(len(SD_IW)) for j in range(len(SD_AZ))]
    names += [f"v{node}_{i}_{j}" for node in nodes for i in range(len(SD_IW)) for j in range(len(SD_AZ))]
    values = read_values(log, names)
    sd = SquarerDivider(device, clm, units["unit"], units["output"], sinks["sd_sink"], node_map(values, SD_IW, SD_AZ, nodes),
                       w_unit=units["w_unit"])
    # only the points inside the output range at each Iw enter the fit
    points = [(iw, iaz, values[f"sd_{i}_{j}"]) for i, iw in enumerate(SD_IW) for j, iaz in enumerate(SD_AZ)]
    points = [point for point in points if point[2] <= OUTH_LIMIT * IW / point[0]]
    sd_rms = fit_loop(sd, [point[:2] for point in points], [point[2] for point in points])
    return gm, gm_rms, sd, sd_rms, {"sd": transfer(log, "sd")}


def transfer(log, name):
    """The block's response over frequency, over its value at the lowest frequency, as a function."""
    values = read_values(log, [f"{name}_{part}_{k}" for part in ("re", "im") for k in range(AC_POINTS)])
    response = np.array([complex(values[f"{name}_re_{k}"], values[f"{name}_im_{k}"]) for k in range(AC_POINTS)])
    if abs(response[0]) == 0:
        raise BenchError(f"{name} block has no response to its input")
    response /= response[0]
    frequencies = np.logspace(1, 7, AC_POINTS)

    def at(frequency):
        x = np.log10(np.asarray(frequency, dtype=float))
        return np.interp(x, np.log10(frequencies), response.real) + 1j * np.interp(x, np.log10(frequencies), response.imag)

    return at


# CALIBRATION PATH, TRIM AND OUTPUT RUNS
def calibration_path_deck(header, netlist):
    text = deck_head("model block: calibration copies of Iw and the comparator reference", header, netlist, top=False)
    text += bias_lines() + f"""
* STEERING AND FOLDED COPIES IN CALIBRATION MODE
vcal cal 0 {{vdd}}
ipx 0 pinx dc 5u
ipy 0 piny dc 5u
xinx vdd 0 vcl cal pinx calx mainx mirror_in
xiny vdd 0 vcl cal piny caly mainy mirror_in
xinw vdd 0 vcp vbp cal win rd fx fy c calx caly iwok mirror_w
vcx mainx xin 0
vcy mainy yin 0
vc c vmid 0

* CORE
xcore vdd 0 vb vbs vcl nb xin yin win iz az oh rd fx fy gdx gdx gdy gdy sdx sdx sd3 sd3 gd3 gd3 gg gg core
isw 0 win dc {IW:g}
iaz 0 az dc 5u

{load_lines()}
.control
set num_threads=1
"""
    for k, iw in enumerate(CAL_IW):
        text += f"alter isw dc = {iw:g}\nop\n"
        text += printed(f"calx_{k}", f"i(vcx) / {iw:g}") + printed(f"caly_{k}", f"i(vcy) / {iw:g}")
        text += printed(f"reference_{k}", f"-i(vc) / {iw:g}")
    return text + ".endc\n.end\n"


def trim_deck(header, netlist, vdd):
    text = deck_head("model block: trim DAC gain at every code", header, netlist, top=False)
    text += "iiz izn 0 dc 5u\nvaz azn 0 0.6\nxdac vdd 0 izn azn t0 t1 t2 t3 t4 trim_dac\n"
    text += "".join(f"vt{bit} t{bit} 0 0\n" for bit in range(5))
    text += "\n.control\nset num_threads=1\n"
    for k, iz in enumerate(TRIM_IZ):
        text += f"alter iiz dc = {iz:g}\n"
        for code in CODES:
            text += "\n".join(code_alters(code, vdd)) + "\nop\n" + printed(f"trim_{code}_{k}", f"i(vaz) / {iz:g}")
    return text + ".endc\n.end\n"


def output_deck(header, netlist, vdd):
    text = deck_head("model block: output mirror to IOUT and to the comparator node", header, netlist, top=False)
    text += bias_lines() + "\nvcal cal 0 0\nioh inh 0 dc 5u\nxout vdd 0 vcp cal inh iout c mirror_out\n"
    text += "vo iout 0 0.9\nvc c vmid 0\n\n.control\nset num_threads=1\n"
    for k, level in enumerate(OUT_LEVELS):
        text += f"alter ioh dc = {level:g}\nalter vcal dc = 0\nop\n" + printed(f"out_{k}", f"i(vo) / {level:g}")
        text += f"alter vcal dc = {vdd}\nop\n" + printed(f"compare_{k}", f"i(vc) / {level:g}")
    return text + ".endc\n.end\n"


def chain_runs(folder, header, netlist, vdd):
    log = run_ngspice(folder, "calibration_path", calibration_path_deck(header, netlist))
    values = read_values(log, [f"{name}_{k}" for name in ("calx", "caly", "reference") for k in range(len(CAL_IW))])
    calibration_x = Table(np.array(CAL_IW), np.array([values[f"calx_{k}"] for k in range(len(CAL_IW))]))
    calibration_y = Table(np.array(CAL_IW), np.array([values[f"caly_{k}"] for k in range(len(CAL_IW))]))
    reference = Table(np.array(CAL_IW), np.array([values[f"reference_{k}"] for k in range(len(CAL_IW))]))

    log = run_ngspice(folder, "trim", trim_deck(header, netlist, vdd))
    values = read_values(log, [f"trim_{code}_{k}" for code in CODES for k in range(len(TRIM_IZ))])
    trim = TrimTable(np.array(TRIM_IZ), np.array([[values[f"trim_{code}_{k}"] for k in range(len(TRIM_IZ))] for code in CODES]))

    log = run_ngspice(folder, "output", output_deck(header, netlist, vdd))
    values = read_values(log, [f"{name}_{k}" for name in ("out", "compare") for k in range(len(OUT_LEVELS))])
    output = Table(np.array(OUT_LEVELS), np.array([values[f"out_{k}"] for k in range(len(OUT_LEVELS))]))
    compare = Table(np.array(OUT_LEVELS), np.array([values[f"compare_{k}"] for k in range(len(OUT_LEVELS))]))
    return dict(trim=trim, output_gain=output, compare_gain=compare, calibration_x=calibration_x,
                calibration_y=calibration_y, reference=reference)


# TRANSISTOR REFERENCE
def calibration_deck(header, netlist, vdd):
    text = deck_head("model reference: calibration-mode operating point at every code", header, netlist)
    text += INPUTS.format(ix="5u", iy="5u", iw=f"{IW:g}") + "\n" + logic_sources(True, 0) + DUT
    text += "\n.control\nset num_threads=1\nop\n"
    for code in CODES:
        text += "\n".join(code_alters(code, vdd)) + f"\nop\nlet held_{code} = v(xdut.xip.c) - v(xdut.xip.vmid)\nprint held_{code}\n"
    text += ".endc\n.end\n"
    return text


def calibrated_code(held):
    """Largest code whose output does not pull the held comparator node above VMID."""
    below = [code for code in CODES if held[code] <= 0]
    if not below:
        raise BenchError("every code pulls the comparator node above VMID")
    return max(below)


def grid_deck(header, netlist, vdd, codes):
    text = deck_head("model reference: normal-mode operating points over the grid", header, netlist)
    text += INPUTS.format(ix="5u", iy="5u", iw=f"{IW:g}") + "\n" + logic_sources(False, 0) + DUT
    text += "\n.control\nset num_threads=1\nop\n"
    for code in codes:
        text += "\n".join(code_alters(code, vdd)) + "\n"
        for i, ix in enumerate(GRID):
            for j, iy in enumerate(GRID):
                tag = f"{code}_{i}_{j}"
                text += f"alter ix dc = {ix:g}\nalter iy dc = {iy:g}\nop\n"
                text += f"let iout_{tag} = i(vout)\nlet ix_{tag} = i(vmx)\nlet iy_{tag} = i(vmy)\nlet iw_{tag} = i(vmw)\n"
                text += f"print iout_{tag} ix_{tag} iy_{tag} iw_{tag}\n"
    text += ".endc\n.end\n"
    return text


def transistor_errors(log, code):
    errors = {}
    for i, ix in enumerate(GRID):
        for j, iy in enumerate(GRID):
            tag = f"{code}_{i}_{j}"
            v = read_values(log, [f"iout_{tag}", f"ix_{tag}", f"iy_{tag}", f"iw_{tag}"])
            if v[f"iw_{tag}"] <= 0:
                raise BenchError("Iw into the pin is not positive")
            ideal = v[f"ix_{tag}"] * v[f"iy_{tag}"] / v[f"iw_{tag}"]
            errors[(ix, iy)] = (v[f"iout_{tag}"] - ideal) / FULL_SCALE * 100
    return errors


def noise_deck(header, netlist):
    text = deck_head("model reference: output noise at (10, 2, 5) from .noise, code 16", header, netlist)
    text += INPUTS.format(ix=f"{POINT[0]:g} ac 1", iy=f"{POINT[1]:g}", iw=f"{POINT[2]:g}").replace("rout pinout nout 1k", "rout pinout nout 1k noisy=0")
    text += "\n" + logic_sources(False, 16) + DUT
    text += "\n.control\nset num_threads=1\nnoise v(pinout, nout) ix dec 20 10 1meg\n"
    return text + printed("transistor_noise", "onoise_total / 1k") + ".endc\n.end\n"


def reading(errors):
    """Errors in % of 20 uA turned into % of the ideal output at each point."""
    return {(ix, iy): value * FULL_SCALE / (ix * iy / IW) for (ix, iy), value in errors.items()}


# MAIN
def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"run_model: environment: {error}", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

        device, rms, clm, units, sinks = device_runs(folder, header, netlist, vdd, temp)
        print(f"fit_vt = {device.vt:.5f}")
        print(f"fit_n = {device.n:.4f}")
        print(f"fit_beta_ua = {device.beta * 1e6:.4f}")
        print(f"fit_theta = {device.theta:.4f}")
        print(f"fit_theta2 = {device.theta2:.4f}")
        print(f"fit_rms_mv = {rms * 1e3:.4f}")

        gm, gm_rms, sd, sd_rms, transfers = loop_runs(folder, header, netlist, device, clm, units, sinks)
        for name, loop, loop_rms in (("gm", gm, gm_rms), ("sd", sd, sd_rms)):
            print(f"{name}_offset_mv = {loop.offset_voltage * 1e3:.4f}")
            print(f"{name}_fit_rms_na = {loop_rms * 1e9:.3f}")

        parts = chain_runs(folder, header, netlist, vdd)
        chain = Chain(gm, sd, **parts)
        model_code = chain.calibrate()
        model_errors = chain.grid_errors(model_code)
        save_chain(chain, os.path.join(folder, "model.json"), corner=os.environ.get("SIGNOFF_CORNER", ""), code=model_code)

        log = run_ngspice(folder, "calibration", calibration_deck(header, netlist, vdd))
        held = read_values(log, [f"held_{code}" for code in CODES])
        code = calibrated_code([held[f"held_{c}"] for c in CODES])
        near = sorted({c for c in (code - 1, code, code + 1, MID_CODE) if c in CODES})
        log = run_ngspice(folder, "grid", grid_deck(header, netlist, vdd, near))
        transistor = {c: transistor_errors(log, c) for c in near}

        model_worst = worst(model_errors)
        transistor_worst = worst(transistor[code])
        pointwise = max(abs(model_errors[p] - transistor[code][p]) for p in model_errors)
        print(f"model_code = {model_code}")
        print(f"transistor_code = {code}")
        for c in near:
            if c not in (code, MID_CODE):
                print(f"transistor_grid_error_code{c}_fs_pct = {worst(transistor[c]):.4f}")
        model_before = chain.grid_errors(MID_CODE)
        print(f"model_grid_error_before_fs_pct = {worst(model_before):.4f}")
        print(f"transistor_grid_error_before_fs_pct = {worst(transistor[MID_CODE]):.4f}")
        print(f"model_grid_error_fs_pct = {model_worst:.4f}")
        print(f"transistor_grid_error_fs_pct = {transistor_worst:.4f}")
        print(f"model_grid_error_reading_pct = {worst(reading(model_errors)):.4f}")
        print(f"transistor_grid_error_reading_pct = {worst(reading(transistor[code])):.4f}")
        with open(os.path.join(folder, "grid.csv"), "w") as handle:
            handle.write("ix_ua,iy_ua,model_before_fs_pct,transistor_before_fs_pct,model_after_fs_pct,transistor_after_fs_pct\n")
            for point in model_errors:
                handle.write(f"{point[0] * 1e6:g},{point[1] * 1e6:g},{model_before[point]:.4f},{transistor[MID_CODE][point]:.4f},"
                             f"{model_errors[point]:.4f},{transistor[code][point]:.4f}\n")
        print(f"pointwise_difference_fs_pct = {pointwise:.4f}")
        print(f"agreement_fs_pct = {abs(model_worst - transistor_worst):.4f}")

        # MISMATCH AND NOISE, ESTIMATES OF THE MODEL
        geometries = geometry_runs(folder, header, netlist)
        coefficients = kit_mismatch(header)
        before, after, codes = mismatch_spread(chain, geometries, coefficients)
        print(f"model_mismatch_samples = {SAMPLES}")
        print(f"model_mismatch_before_mean_pct = {np.mean(before):.4f}")
        print(f"model_mismatch_before_sigma_pct = {np.std(before, ddof=1):.4f}")
        print(f"model_mismatch_before_3sigma_pct = {abs(np.mean(before)) + 3 * np.std(before, ddof=1):.4f}")
        print(f"model_mismatch_after_mean_pct = {np.mean(after):.4f}")
        print(f"model_mismatch_after_sigma_pct = {np.std(after, ddof=1):.4f}")
        print(f"model_mismatch_after_3sigma_pct = {abs(np.mean(after)) + 3 * np.std(after, ddof=1):.4f}")
        print(f"model_mismatch_codes_at_rail = {int(np.sum((codes == 0) | (codes == 31)))}")

        # GAIN SPREAD BETWEEN CHANNELS
        # Disjoint pairs of draws stand for two channels on one reference. The splitter's
        # Iw copies are outside the model's draws.
        half = len(after) // 2
        pairs = after[0:2 * half:2] - after[1:2 * half:2]
        print(f"model_pair_count = {half}")
        print(f"model_pair_spread_sigma_pct = {np.std(pairs, ddof=1):.4f}")
        print(f"model_pair_spread_3sigma_pct = {abs(np.mean(pairs)) + 3 * np.std(pairs, ddof=1):.4f}")
        parts = mismatch_parts(chain, geometries, coefficients)
        with open(os.path.join(folder, "mismatch_parts.csv"), "w") as handle:
            handle.write("source,before_sigma_pct,after_sigma_pct\n")
            for name, (share_before, share_after) in sorted(parts.items(), key=lambda item: -abs(item[1][1])):
                handle.write(f"{name},{share_before:.4f},{share_after:.4f}\n")
        rows = budget(parts, geometries)
        with open(os.path.join(folder, "mismatch_budget.csv"), "w") as handle:
            handle.write("group,devices,before_sigma_pct,after_sigma_pct\n")
            for group, devices, share_before, share_after in rows:
                handle.write(f"{group},{devices},{share_before:.4f},{share_after:.4f}\n")
        for group, _, share_before, share_after in rows:
            key = re.sub(r"[^a-z0-9]+", "_", group.lower()).strip("_")
            print(f"budget_{key}_before_pct = {share_before:.4f}")
            print(f"budget_{key}_after_pct = {share_after:.4f}")
        print(f"budget_first_order_after_pct = {math.sqrt(sum(row[3] ** 2 for row in rows)):.4f}")

        total, thermal, flicker, parts = output_noise(chain, geometries, transfers, follower_runs(folder, header, netlist))
        log = run_ngspice(folder, "noise", noise_deck(header, netlist))
        transistor_noise = read_values(log, ["transistor_noise"])["transistor_noise"]
        print(f"model_noise_na = {total * 1e9:.4f}")
        print(f"model_noise_thermal_na = {thermal * 1e9:.4f}")
        print(f"model_noise_flicker_na = {flicker * 1e9:.4f}")
        print(f"transistor_noise_na = {transistor_noise * 1e9:.4f}")
        print(f"noise_model_over_transistor = {total / transistor_noise:.4f}")
        with open(os.path.join(folder, "noise_parts.csv"), "w") as handle:
            handle.write("source,noise_na\n")
            for name, value in sorted(parts.items(), key=lambda item: -item[1]):
                handle.write(f"{name},{value * 1e9:.4f}\n")
    except (BenchError, ModelError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
