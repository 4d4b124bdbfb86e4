import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import javor.leaf
from javor.leaf import LeafError, leaf, leaves

CASES = Path(__file__).parent / "cases" / "leaf"
NFET = dict(device="nfet_01v8", w=1.0, l=0.5, nf=2)
RESISTOR = dict(device="res_high_po", w=1.41, l=51, nx=1)


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leaf_build")
    leaves([NFET, RESISTOR], jobs=2, build=folder)
    return folder


def fake_magic(folder, body):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    script = bin_folder / "magic"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return bin_folder


def test_terminals_match_drawing(build):
    case = tomllib.loads((CASES / "nfet_01v8_w1p00_l0p50_nf2.toml").read_text())
    lf = leaf(case["device"], w=case["w"], l=case["l"], nf=case["nf"], build=build)

    assert lf.name == "nfet_01v8_w1p00_l0p50_nf2"
    assert lf.magic_cell == "leaf_nfet_01v8_w1p00_l0p50_nf2"
    assert lf.bbox == case["bbox"]
    assert lf.terminals == case["terminals"]
    for suffix in (".mag", ".gds", ".json"):
        assert (build / "leaf" / (lf.magic_cell + suffix)).is_file()

    template = lf.template()
    assert template.libname == "leaf" and template.cellname == lf.name
    pins = template.pins()
    assert sorted(pins) == sorted(case["terminals"])
    assert pins["D0"].xy.tolist() == case["terminals"]["D0"][0]
    assert list(pins["G1"].layer) == ["M1", "pin"]


def test_cache_starts_no_magic(build, tmp_path, monkeypatch):
    first = leaf(**NFET, build=build)

    def refuse(*args):
        raise AssertionError("Magic was started for a cached leaf")

    monkeypatch.setattr(javor.leaf, "_run_magic", refuse)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert leaf(**NFET, build=build).terminals == first.terminals

    program = (
        "import json, sys\n"
        "from javor.leaf import leaf\n"
        f"lf = leaf(**{NFET!r}, build=sys.argv[1])\n"
        "print(json.dumps(lf.terminals))\n"
    )
    result = subprocess.run([sys.executable, "-c", program, str(build)],
                            capture_output=True, text=True, env=dict(os.environ))
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout) == first.terminals


def test_missing_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LeafError, match=r"leaf nfet_01v8_w1p00_l0p50_nf2: magic is not on PATH"):
        leaf(**NFET, build=tmp_path)


@pytest.mark.parametrize("body, message", [
    ("exit 3", r"Magic exited with code 3"),
    ("exit 0", r"Magic wrote no leaf_nfet_01v8_w1p00_l0p50_nf2\.ext"),
    ('cp "$CASE/garbled.ext" "$CELL.ext"', r"garbled extraction .* unparsed line 12"),
    ('cp "$CASE/truncated.ext" "$CELL.ext"', r"truncated"),
    ('cp "$CASE/nodevice.ext" "$CELL.ext"', r"has no device line"),
])
def test_bad_magic_output(tmp_path, monkeypatch, body, message):
    script = 'CELL=$(sed -n "s/^set leaf_cell //p" run.tcl)\n' + body
    monkeypatch.setenv("PATH", f"{fake_magic(tmp_path, script)}:{os.environ['PATH']}")
    monkeypatch.setenv("CASE", str(CASES))
    with pytest.raises(LeafError, match=r"leaf nfet_01v8_w1p00_l0p50_nf2: .*" + message):
        leaf(**NFET, build=tmp_path)
    assert not (tmp_path / "leaf" / "leaf_nfet_01v8_w1p00_l0p50_nf2.json").exists()


def test_wrong_kit(tmp_path):
    with pytest.raises(LeafError, match=r"leaf nfet_01v8_w1p00_l0p50_nf2: kit 'nokit' is not supported"):
        leaf(**NFET, kit="nokit", build=tmp_path)


def test_terminal_order(build):
    resistor = leaf(**RESISTOR, build=build)
    assert sorted(resistor.terminals) == ["A0", "B0"]
    assert resistor.terminals["A0"][0][1][1] < resistor.terminals["B0"][0][0][1]

    nfet = leaf(**NFET, build=build)
    assert nfet.terminals["S0"][0][1][0] < nfet.terminals["D0"][0][0][0]
