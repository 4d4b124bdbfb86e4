import re
import subprocess
import sys
from pathlib import Path

import pytest

from javor import netlist

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "dac"
SCRIPT = BLOCK / "benches" / "vcas_margin.py"
FIGURE = re.compile(r"(?m)^\w+\s*=\s*\S+\s*$")


def post(log, corner, tmp_path):
    """The post script as signoff runs it, from the project's root, on a run folder holding this log."""
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    environment = {"SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def margin(log, corner, tmp_path):
    done = post(log, corner, tmp_path)
    assert done.returncode == 0, done.stderr
    found = re.findall(r"(?m)^vcas_margin_mv = (\S+)$", done.stdout)
    assert len(found) == 1 and len(FIGURE.findall(done.stdout)) == 1, done.stdout
    return float(found[0])


def window(corner):
    section = netlist.read_sizes(BLOCK)["bias"][corner]
    return section["vcas_offset_min"], section["vcas_offset_max"]


def offset_log(offset):
    return f"vb_v = 7.34e-01\nvcas_v = 1.1e+00\nvcas_offset_v = {offset:.10e}\nsupply_ua = 2.02e+01\n"


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_just_past_each_end(corner, tmp_path):
    low, high = window(corner)
    assert margin(offset_log(low - 0.001), corner, tmp_path) == pytest.approx(-1, abs=1e-6)
    assert margin(offset_log(high + 0.001), corner, tmp_path) == pytest.approx(-1, abs=1e-6)
    assert margin(offset_log(low + 0.001), corner, tmp_path) == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("nearer", ["low", "high"])
def test_the_nearer_end_counts(nearer, tmp_path):
    # 10 mV from one end, and the rest of the window from the other
    low, high = window("ss_hot")
    offset = low + 0.01 if nearer == "low" else high - 0.01
    assert margin(offset_log(offset), "ss_hot", tmp_path) == pytest.approx(10, abs=1e-6)


@pytest.mark.parametrize("log, corner, words", [
    (None, "tt", "run.log"),
    ("vb_v = 7.34e-01\nsupply_ua = 2.02e+01\n", "tt", "prints vcas_offset_v 0 times"),
    ("vcas_offset_v = nan\n", "tt", "not a number"),
    ("vcas_offset_v = 0.38\nvcas_offset_v = 0.39\n", "tt", "2 times"),
    (offset_log(0.38), "tt_warm", "no vcas window for the corner 'tt_warm'"),
    (offset_log(0.38), "", "no vcas window for the corner ''"),
])
def test_missing_or_garbled_input_fails(log, corner, words, tmp_path):
    done = post(log, corner, tmp_path)
    assert done.returncode != 0
    assert words in done.stderr
    assert not FIGURE.search(done.stdout), done.stdout
