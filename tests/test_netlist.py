from collections import Counter
from pathlib import Path

import jinja2
import pytest

from javor import netlist

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "dac"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


@pytest.fixture(scope="module")
def sizes():
    return netlist.read_sizes(BLOCK)


def parse(text):
    """(ports, [(name, nodes, model, values)]) of the one subcircuit in a rendered cell."""
    lines = [line for line in text.splitlines() if line.strip()]
    header = lines[0].split()
    assert header[0] == ".subckt"
    assert lines[-1].split()[:2] == [".ends", header[1]]
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices.append((words[0], tuple(plain[:-1]), plain[-1], values))
    return header[2:], devices


def test_switch_pair(sizes):
    ports, devices = parse(netlist.render(BLOCK, "switch_pair", sizes))
    switch = sizes["switch"]
    assert ports == ["outp", "outn", "swp", "swn", "com", "vss"]
    assert Counter(nodes for _, nodes, _, _ in devices) == {
        ("outp", "swp", "com", "vss"): switch["nf"],
        ("outn", "swn", "com", "vss"): switch["nf"],
    }
    for _, _, model, values in devices:
        assert model == NFET
        assert values == {"w": f"{switch['w']:g}", "l": f"{switch['l']:g}"}


def test_current_cell(sizes):
    ports, devices = parse(netlist.render(BLOCK, "current_cell", sizes))
    source, degeneration, cascode = sizes["source"], sizes["degeneration"], sizes["cascode"]
    assert ports == ["out", "vb", "vcas", "vss"]

    expected = Counter()
    for k in range(sizes["segments"]):
        expected[("cs", "vb", f"s{k}", "vss"), NFET] += source["nf"]
        expected[(f"s{k}", "vss", "vss"), f"sky130_fd_pr__res_high_po_{degeneration['w']:.2f}".replace(".", "p")] += 1
    expected[("out", "vcas", "cs", "vss"), NFET] += cascode["nf"]
    assert Counter((nodes, model) for _, nodes, model, _ in devices) == expected

    for _, nodes, model, values in devices:
        if model != NFET:
            assert values == {"l": f"{degeneration['l']:g}"}
        elif nodes[0] == "cs":
            assert values == {"w": f"{source['w']:g}", "l": f"{source['l']:g}"}
        else:
            assert values == {"w": f"{cascode['w']:g}", "l": f"{cascode['l']:g}"}


def test_dac_unit(sizes):
    ports, devices = parse(netlist.render(BLOCK, "dac_unit", sizes))
    assert ports == ["vb", "vcas", "swp", "swn", "outp", "outn", "vss"]
    assert sorted((nodes, model) for _, nodes, model, _ in devices) == [
        (("com", "vb", "vcas", "vss"), "current_cell"),
        (("outp", "outn", "swp", "swn", "com", "vss"), "switch_pair"),
    ]


def bias_devices(sizes):
    text = netlist.render(BLOCK, "dac_bias", sizes)
    return parse("\n".join(line for line in text.splitlines() if not line.startswith("*")))


def test_dac_bias_ports_and_kit_devices(sizes):
    ports, devices = bias_devices(sizes)
    assert ports == ["iref", "vcas", "rep", "vdd", "vss"]
    assert 10 <= len(devices) <= 16
    assert len({name.lower() for name, _, _, _ in devices}) == len(devices)
    resistor = netlist.device_model("res_high_po", 0.69)
    for name, nodes, model, values in devices:
        assert name.startswith("x"), name
        if model == resistor:
            assert nodes[2] == "vss" and float(values["l"]) <= 20, name
            continue
        assert model in (NFET, NFET_LVT, PFET), name
        assert nodes[3] == ("vdd" if model == PFET else "vss"), name
        w, l = float(values["w"]), float(values["l"])
        assert w <= 16 and l <= 2, name
        assert round(w * 100) == pytest.approx(w * 100) and round(l * 100) == pytest.approx(l * 100), name


def test_dac_bias_copies_the_core(sizes):
    _, devices = bias_devices(sizes)
    found = {name: (nodes, model, values) for name, nodes, model, values in devices}
    source, degeneration, cascode = sizes["source"], sizes["degeneration"], sizes["cascode"]
    segment = {"w": f"{source['w']:g}", "l": f"{source['l']:g}"}
    share = {"w": f"{cascode['w'] * cascode['nf'] / sizes['segments']:g}", "l": f"{cascode['l']:g}"}
    resistor = netlist.device_model(degeneration["device"], degeneration["w"])

    # iref path and its second replica under the level shift
    assert found["xcascode"] == (("iref", "vcas", "rep", "vss"), NFET, share)
    assert found["xlevel_cascode"] == (("level", "vcas", "level_drain", "vss"), NFET, share)
    assert found["xlevel"] == (("level_drain", "level", "level_source", "vss"), NFET, segment)
    assert found["xlevel_degeneration"] == (("level_source", "vss", "vss"), resistor, {"l": f"{degeneration['l']:g}"})

    # one segment's copy on vb, mirrored into vcas
    assert found["xcopy"] == (("mirror", "iref", "copy_source", "vss"), NFET, segment)
    assert found["xcopy_degeneration"] == (("copy_source", "vss", "vss"), resistor, {"l": f"{degeneration['l']:g}"})
    assert found["xmirror_in"][:2] == (("mirror", "mirror", "vdd", "vdd"), PFET)
    assert found["xmirror_out"][:2] == (("vcas", "mirror", "vdd", "vdd"), PFET)
    assert found["xmirror_in"][2] == found["xmirror_out"][2]


def test_dac_bias_shift_runs_from_vcas_to_level(sizes):
    _, devices = bias_devices(sizes)
    branch = sizes["bias_branch"]
    shift = [(nodes[:2], values) for name, nodes, _, values in devices if name.startswith("xshift")]
    assert len(shift) == branch["shift_segments"]
    node = "vcas"
    for (top, bottom), values in shift:
        assert top == node and float(values["l"]) == pytest.approx(branch["shift_l"])
        node = bottom
    assert node == "level"


def test_names_are_unique(sizes):
    for cell in ("switch_pair", "current_cell", "dac_unit"):
        _, devices = parse(netlist.render(BLOCK, cell, sizes))
        names = [name.lower() for name, _, _, _ in devices]
        assert len(names) == len(set(names)), cell


@pytest.mark.parametrize("width, model", [
    (0.35, "sky130_fd_pr__res_high_po_0p35"),
    (1.41, "sky130_fd_pr__res_high_po_1p41"),
    (5.73, "sky130_fd_pr__res_high_po_5p73"),
])
def test_resistor_model_follows_width(width, model):
    assert netlist.device_model("res_high_po", width) == model


def test_resistor_width_must_be_drawn():
    with pytest.raises(netlist.NetlistError, match="widths"):
        netlist.device_model("res_high_po", 3.75)


def test_unknown_device():
    with pytest.raises(netlist.NetlistError, match="unknown device"):
        netlist.device_model("nfet_g5v0d10v5", 1.0)


def test_fingers_follow_nf(sizes):
    changed = {**sizes, "switch": {**sizes["switch"], "nf": 3}}
    _, devices = parse(netlist.render(BLOCK, "switch_pair", changed))
    assert len(devices) == 6


@pytest.mark.parametrize("cell, ports, most", [
    ("dac_retimer", ["clk", "ckb", "t", "swp", "swn", "vdd", "vss"], 42),
    ("dac_clock", ["clk", "ck1", "ck2", "ck3", "vdd", "vss"], 24),
])
def test_retiming_devices_can_be_drawn(sizes, cell, ports, most):
    found, devices = parse("\n".join(line for line in netlist.render(BLOCK, cell, sizes).splitlines()
                                     if not line.startswith("*")))
    assert found == ports
    assert len(devices) <= most
    assert len({name for name, _, _, _ in devices}) == len(devices)
    for name, nodes, model, values in devices:
        assert model in (NFET, NFET_LVT, PFET), name
        assert nodes[3] == ("vdd" if model == PFET else "vss"), name
        assert set(values) == {"w", "l"}, name
        w, l = float(values["w"]), float(values["l"])
        assert 0.42 <= w <= 4 and 0.15 <= l <= 0.5, name
        assert round(w * 100) == pytest.approx(w * 100) and round(l * 100) == pytest.approx(l * 100), name


def test_retiming_feeds_each_retimer_from_its_own_leaf_and_the_pin(sizes):
    ports, devices = parse(netlist.render(BLOCK, "dac_retiming", sizes))
    assert ports == ["clk", "t0", "t1", "t2", "swp1", "swn1", "swp2", "swn2", "swp3", "swn3", "vdd", "vss"]
    assert devices == [
        ("xclock", ("clk", "ck1", "ck2", "ck3", "vdd", "vss"), "dac_clock", {}),
        ("xretimer1", ("clk", "ck1", "t0", "swp1", "swn1", "vdd", "vss"), "dac_retimer", {}),
        ("xretimer2", ("clk", "ck2", "t1", "swp2", "swn2", "vdd", "vss"), "dac_retimer", {}),
        ("xretimer3", ("clk", "ck3", "t2", "swp3", "swn3", "vdd", "vss"), "dac_retimer", {}),
    ]


def test_command_line(tmp_path):
    assert netlist.main([str(BLOCK), str(tmp_path)]) == 0
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name.removesuffix(".j2") for path in BLOCK.glob("*.spice.j2"))
    assert {"dac_core.spice", "dac_retimer.spice", "dac_clock.spice", "dac_retiming.spice"} <= set(written)
    for path in tmp_path.iterdir():
        assert path.read_text() == netlist.render(BLOCK, path.stem)


def test_command_line_fails_on_a_block_without_templates(tmp_path):
    block = tmp_path / "empty"
    block.mkdir()
    (block / "sizing.toml").write_text("segments = 1\n")
    assert netlist.main([str(block), str(tmp_path / "out")]) == 1


def test_missing_size_is_an_error(tmp_path, sizes):
    broken = {key: value for key, value in sizes.items() if key != "cascode"}
    with pytest.raises(jinja2.UndefinedError, match="cascode"):
        netlist.render(BLOCK, "current_cell", broken)


def test_subcircuit_reads_the_elements_of_one_cell():
    text = "* two cells\n.subckt other a b\nr1 a b 1k\n.ends other\n" \
           ".subckt pair d g vss\nxn d g vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15\n.ends pair\n"
    ports, elements = netlist.subcircuit(text, "pair")
    assert ports == ["d", "g", "vss"]
    (element,) = elements
    assert (element.name, element.nodes, element.model) == ("xn", ("d", "g", "vss", "vss"), NFET)
    assert element.values == {"w": 1.5, "l": 0.15}


@pytest.mark.parametrize("text, message", [
    (".subckt other a\n.ends other\n", "no subcircuit pair"),
    (".subckt pair a\nxn a a a a nfet w=1\n", "no .ends"),
    (".subckt pair a\nxn a a a a nfet w=wide\n.ends pair\n", "not a number"),
    (".subckt pair a\nxn a a a a nfet\n+ w=1\n.ends pair\n", "cannot read"),
])
def test_subcircuit_refuses_a_missing_or_garbled_cell(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.subcircuit(text, "pair")
