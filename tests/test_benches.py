import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from javor import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
BENCHES = ROOT / "blocks" / "dac" / "benches"
FIGURE = re.compile(r"(?m)^rout_kohm\s*=\s*(\S+)\s*$")


def run_deck(name, tmp_path):
    """Run one case deck in batch mode on one thread, from the cases folder so that its includes resolve."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the rout measurement can't be checked")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=CASES, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def figure(name, tmp_path):
    code, log = run_deck(name, tmp_path)
    assert code == 0, log
    assert not re.search(r"(?m)^\s*(Error|Warning)", log), log
    values = FIGURE.findall(log)
    assert len(values) == 1, log
    return float(values[0])


def test_one_megohm(tmp_path):
    # 1 MOhm from the pin to ground: each 0.1 V step adds 0.1 V / 1 MOhm = 100 nA,
    # so every dV/dI, and the least of them, is 0.1 V / 100 nA = 1000 kOhm
    step_current = 0.1 / 1e6
    expected = 0.1 / step_current / 1e3
    assert figure("rout_1meg.sp", tmp_path) == pytest.approx(expected, rel=1e-6)


def test_just_under_the_bound(tmp_path):
    # 990 kOhm: 0.1 V / (0.1 V / 990 kOhm) = 990 kOhm, which the 1000 kOhm row refuses
    value = figure("rout_990k.sp", tmp_path)
    assert value == pytest.approx(990, rel=1e-6)
    assert value < 1000


@pytest.mark.parametrize("deck", ["rout_low_end.sp", "rout_high_end.sp"])
def test_least_step_is_found(deck, tmp_path):
    # steps of 500 to 2000 kOhm, with the 500 kOhm step first in one deck and last in the other
    assert figure(deck, tmp_path) == pytest.approx(500, rel=1e-6)


@pytest.mark.parametrize("deck", ["rout_no_current.sp", "rout_short_current.sp"])
def test_broken_input_fails_the_run(deck, tmp_path):
    code, log = run_deck(deck, tmp_path)
    assert code != 0, log
    assert re.search(r"(?m)^Error: rout\.inc needs", log), log
    assert not FIGURE.search(log), log


def test_cases_use_the_bench_measurement():
    include = re.compile(r"(?m)^\.include\s+(\S+)")
    for deck in sorted(CASES.glob("rout_*.sp")):
        paths = [(CASES / path).resolve() for path in include.findall(deck.read_text())]
        assert paths == [BENCHES / "rout.inc"], deck.name
    bench = (BENCHES / "unit.sp").read_text()
    assert include.findall(bench) == ["rout.inc"]


def _instance(deck, name):
    line = re.search(rf"(?m)^{name}\s+(.*)$", deck)
    assert line, f"{name} is missing from the bench"
    words = line[1].split()
    values = dict(word.split("=", 1) for word in words if "=" in word)
    return [word for word in words if "=" not in word], values


def test_bias_replica_follows_the_sizing():
    sizes = netlist.read_sizes(ROOT / "blocks" / "dac")
    deck = (BENCHES / "unit.sp").read_text()
    source, degeneration, cascode = sizes["source"], sizes["degeneration"], sizes["cascode"]

    # one source segment
    nodes, values = _instance(deck, "xreplica_source")
    assert nodes[-1] == netlist.device_model(source["device"], source["w"])
    assert float(values["w"]) * float(values.get("m", 1)) == pytest.approx(source["w"] * source.get("nf", 1))
    assert float(values["l"]) == pytest.approx(source["l"])

    # one degeneration segment
    nodes, values = _instance(deck, "xreplica_degeneration")
    assert nodes[-1] == netlist.device_model(degeneration["device"], degeneration["w"])
    assert float(values["l"]) == pytest.approx(degeneration["l"])

    # cascode at the unit's current density
    nodes, values = _instance(deck, "xreplica_cascode")
    assert nodes[-1] == netlist.device_model(cascode["device"], cascode["w"])
    width = cascode["w"] * cascode.get("nf", 1) / sizes["segments"]
    assert float(values["w"]) * float(values.get("m", 1)) == pytest.approx(width)
    assert float(values["l"]) == pytest.approx(cascode["l"])
