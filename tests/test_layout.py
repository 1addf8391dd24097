import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "core.py"
spec = importlib.util.spec_from_file_location("core_layout", SCRIPT)
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


@pytest.fixture(scope="module")
def netlist():
    ports, instances = core.parse_netlist(ROOT / "cells" / "core.spice", "core")
    core.check_names(instances)
    return ports, instances


@pytest.fixture(scope="module")
def arrays(netlist):
    ports, instances = netlist
    return core.arrays(instances, ports)


def places(array):
    """Unit name to (row, column) inside the end dummies."""
    return {slot.name: (r, c) for r, row in enumerate(array.rows) for c, slot in enumerate(row.slots[1:-1]) if slot.name}


def test_every_device_is_drawn_once(netlist, arrays):
    _, instances = netlist
    drawn = [slot.name for array in arrays for row in array.rows for slot in row.slots if slot.name]
    expected = [i.name for i in instances if i.model not in core.CAPS]
    assert sorted(drawn) == sorted(expected)


def test_array_ends_are_shorted_dummies(arrays):
    for array in arrays:
        for row in array.rows:
            for slot in (row.slots[0], row.slots[-1]):
                assert slot.name == ""
                assert len(set(slot.nets.values())) == 1


def test_loop_devices_interleaved_in_loop_order(arrays):
    loop = next(a for a in arrays if a.title == "loop")
    names = [slot.name for slot in loop.rows[0].slots[1:-1]]
    assert names == ["XGMX", "XSMX", "XGM4", "XSM4", "XGM3", "XSM3", "XGMY", "XSMY"]
    assert loop.rows[0].separate_wells


def test_mirror_legs_share_the_centre_of_their_diode(arrays):
    for array in arrays:
        if array.title == "loop" or array.title.startswith("feeders"):
            continue
        rows = len(array.rows)
        columns = len(array.rows[0].slots) - 2
        centre = ((rows - 1) / 2, (columns - 1) / 2)
        groups = {}
        for row in array.rows:
            for slot in row.slots[1:-1]:
                if slot.name:
                    groups.setdefault(tuple(sorted(slot.nets.items())), []).append(places(array)[slot.name])
        for spots in groups.values():
            if len(spots) < 2:
                continue
            r = sum(p[0] for p in spots) / len(spots)
            c = sum(p[1] for p in spots) / len(spots)
            if len(spots) % 2 == 0:
                assert (r, c) == pytest.approx(centre), array.title
            else:
                assert abs(c - centre[1]) <= 1 and abs(r - centre[0]) <= 1, array.title


def test_lone_legs_sit_at_the_centre(arrays):
    w_units = next(a for a in arrays if a.title.startswith("W") and len(a.rows) > 1)
    spots = places(w_units)
    columns = len(w_units.rows[0].slots) - 2
    for name in ("XWQG", "XWQ3"):
        assert abs(spots[name][1] - (columns - 1) / 2) <= 0.5


def feeder_blocks(arrays):
    return [[slot.name[1] for row in array.rows for slot in row.slots[1:-1]]
            for array in arrays if array.title.startswith("feeders")]


def test_unequal_feeders_form_one_array_per_size(netlist, arrays):
    _, instances = netlist
    sizes = {core.cell_name(i) for i in instances if i.role == "feeder"}
    assert len(sizes) == 3
    assert sorted(feeder_blocks(arrays)) == [["G", "G"], ["S"], ["S"]]


def test_matched_feeders_interleave_the_two_loops(netlist):
    ports, instances = netlist
    matched = [core.Instance(i.name, i.nets, i.model, {"w": 16, "l": 1}) if i.role == "feeder" else i
               for i in instances]
    assert feeder_blocks(core.arrays(matched, ports)) == [["G", "S", "S", "G"]]


def test_unknown_block_fails(netlist):
    _, instances = netlist
    stray = core.Instance("XQZ1", ["A", "B", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8", {"w": 2, "l": 4})
    with pytest.raises(core.LayoutError, match="block letter"):
        core.check_names(instances + [stray])


def test_unknown_loop_device_fails(netlist):
    ports, instances = netlist
    stray = core.Instance("XGM5", ["A", "B", "GP", "GP"], "sky130_fd_pr__pfet_01v8_lvt", {"w": 10, "l": 8})
    with pytest.raises(core.LayoutError, match="loop devices"):
        core.check_names(instances + [stray])


def test_unknown_model_fails(netlist):
    _, instances = netlist
    stray = core.Instance("XWK1", ["A", "B", "VSS", "VSS"], "sky130_fd_pr__nfet_g5v0d10v5", {"w": 2, "l": 4})
    with pytest.raises(core.LayoutError, match="no generator"):
        core.check_names(instances + [stray])


def test_following_nets_are_the_vdd_referred_ones(netlist):
    _, instances = netlist
    following = core.following_nets(instances)
    assert {"GG", "SG", "GDX", "GDY", "SDX", "SD3", "GP", "GQ", "SP", "SQ", "VB", "VBS", "SDXC"} <= following
    assert not following & {"GD3", "GGK", "SOD", "VDD", "VSS", "VBN", "VCL", "XIN", "WIN"}


def test_parted_rows_keep_their_centre(arrays):
    for array in arrays:
        for row in array.rows:
            if len(row.slots) % 2:
                # never parted, so its centre slot is a device
                assert row.slots[len(row.slots) // 2].name, array.title
                continue
            left, right = core.halves(row)
            assert len(left.slots) == len(right.slots)
            assert left.slots[0].name == right.slots[-1].name == ""
            assert left.slots[-1].name == right.slots[0].name == ""
            assert [s.name for s in left.slots[:-1] + right.slots[1:]] == [s.name for s in row.slots]


def test_shared_levels_keep_apart():
    channel = core.Channel(["A", "B", "C", "VSS"], ["GG"], True)
    channel.share({"A": (0, 1000), "B": (1400, 3000), "C": (500, 2000)})
    levels = dict(zip(channel.names, channel.index))
    assert levels["A"] == levels["B"] != levels["C"]
    assert channel.names[-3:] == ["VDD", "GG", "VDD"]
    assert levels["VSS"] == max(levels[n] for n in "ABC") + 1


def test_capacitor_on_a_quiet_net_fails(netlist):
    _, instances = netlist
    stray = core.Instance("XGCZ", ["GDX", "VSS"], "sky130_fd_pr__cap_mim_m3_1", {"w": 50, "l": 50})
    with pytest.raises(core.LayoutError, match="bottom plate"):
        core.capacitor_columns([stray], {})


def test_resistor_devices_stand_between_dummies(arrays):
    resistors = {a.title.split()[0]: a for a in arrays if "resistor" in a.title}
    assert sorted(resistors) == ["G", "S"]
    slots = resistors["S"].rows[0].slots
    assert len(resistors["S"].rows) == 1
    assert [slot.name for slot in slots] == ["", "XSRX", ""]
    assert slots[1].nets == {"drain": "SDXC", "gate": "VSS", "source": "VDD", "bulk": "VDD"}
    names = [slot.name for row in resistors["G"].rows for slot in row.slots]
    assert names[0] == names[-1] == "" and sorted(n for n in names if n) == ["XGRX", "XGRY"]


def test_resistor_device_off_vdd_fails(netlist):
    _, instances = netlist
    stray = core.Instance("XSRY", ["SDYC", "VSS", "SP", "VDD"], "sky130_fd_pr__pfet_01v8", {"w": 1.5, "l": 1})
    with pytest.raises(core.LayoutError, match="source and bulk"):
        core.check_names(instances + [stray])
    stray = core.Instance("XSRY", ["SDYC", "VDD", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8", {"w": 1.5, "l": 1})
    with pytest.raises(core.LayoutError, match="PMOS"):
        core.check_names(instances + [stray])


def test_capacitor_fed_through_a_resistor_sits_nearest_the_stack(netlist):
    _, instances = netlist
    caps = [i for i in instances if i.model in core.CAPS]
    resistors = [i for i in instances if i.role == "resistor"]
    shapes = {core.cell_name(i): {"box": core.kdb.Box(0, 0, int(i.params["w"] * 1000), int(i.params["l"] * 1000))}
              for i in caps}
    columns = core.capacitor_columns(caps, shapes, resistors)
    assert [[i.name for i in column] for column in columns] == [["XGCY", "XGCX", "XGCB"], ["XSCX", "XSC3"]]
    with pytest.raises(core.LayoutError, match="bottom plate"):
        core.capacitor_columns(caps, shapes)


def short_cell():
    box = core.kdb.Box
    return {"strips": [box(-510, -4155, -280, 3845), box(280, -4155, 510, 3845)],
            "gates": [box(-230, 4005, 230, 4235)], "ring": box(850, -4605, 1080, 4605)}


def test_short_gate_pushes_the_strips_out_to_a_strap_pitch():
    row = core.Row([core.Slot("short", {"drain": "A", "gate": "G", "source": "B", "bulk": "VSS"}, "XWKC")])
    row.x = [(0, 0)]
    terminals = {net: x for net, x, _ in core.row_terminals(row, {"short": short_cell()})}
    assert terminals["G"] == 0
    assert terminals["A"] == -core.STRAP_PITCH and terminals["B"] == core.STRAP_PITCH
    # a strap running down from the strip's lower end never meets the gate's
    terminals = {net: x for net, x, _ in core.row_terminals(row, {"short": short_cell()}, low={"A"})}
    assert terminals["A"] == -395 and terminals["B"] == core.STRAP_PITCH
