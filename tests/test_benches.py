import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from javor import netlist

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "dac"
CASES = ROOT / "tests" / "cases" / "benches"
BENCHES = BLOCK / "benches"
INCLUDE = re.compile(r"(?m)^\s*\.include\s+(\S+)")
STANDIN = "../../../build/netlist/bias_standin.spice"
PROBES = "../../../build/netlist/probes.spice"

# bounds of the retiming rows of signoff/dac.toml, in the units that the testbench prints
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "dac.toml").read_text())["spec"]}
DELAY_BOUND = ROWS["retiming_delay"]["max"]
INSERTION_BOUND = ROWS["retiming_insertion"]["max"]
HOLD_BOUND = ROWS["retiming_hold"]["max"]
SPREAD_BOUND = ROWS["retiming_spread"]["max"]
CROSSING_LEVEL = ROWS["retiming_crossing"]["min"]


def run_deck(deck, tmp_path):
    """Run one deck in batch mode on one thread, from the cases folder so that its includes resolve."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the bench measurements can't be checked")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=CASES, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def clean_log(deck, tmp_path):
    code, log = run_deck(deck, tmp_path)
    assert code == 0, log
    assert not re.search(r"(?m)^\s*(Error|Warning)", log), log
    return log


def printed(log, name):
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)]


def figures(deck, names, tmp_path):
    log = clean_log(deck, tmp_path)
    values = []
    for name in names:
        found = printed(log, name)
        assert len(found) == 1, log
        values.append(found[0])
    return values


def figure(name, deck, tmp_path):
    return figures(CASES / deck, [name], tmp_path)[0]


def limit(name):
    with open(ROOT / "signoff" / "dac.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row for row in rows if row["name"] == name)


def assert_fails(deck, include, tmp_path):
    code, log = run_deck(CASES / deck, tmp_path)
    assert code != 0, log
    assert re.search(rf"(?m)^Error: {include}", log), log
    assert not re.search(r"(?m)^\w+\s*=\s*\S+\s*$", log), log


# rout.inc

def test_one_megohm(tmp_path):
    # 1 MOhm from the pin to ground: each 0.1 V step adds 0.1 V / 1 MOhm = 100 nA,
    # so every dV/dI, and the least of them, is 0.1 V / 100 nA = 1000 kOhm
    step_current = 0.1 / 1e6
    expected = 0.1 / step_current / 1e3
    assert figure("rout_kohm", "rout_1meg.sp", tmp_path) == pytest.approx(expected, rel=1e-6)


def test_just_under_the_bound(tmp_path):
    # 990 kOhm: 0.1 V / (0.1 V / 990 kOhm) = 990 kOhm, under a 1000 kOhm bound
    value = figure("rout_kohm", "rout_990k.sp", tmp_path)
    assert value == pytest.approx(990, rel=1e-6)
    assert value < 1000


@pytest.mark.parametrize("deck", ["rout_low_end.sp", "rout_high_end.sp"])
def test_least_step_is_found(deck, tmp_path):
    # steps of 500 to 2000 kOhm, with the 500 kOhm step first in one deck and last in the other
    assert figure("rout_kohm", deck, tmp_path) == pytest.approx(500, rel=1e-6)


@pytest.mark.parametrize("deck", ["rout_no_current.sp", "rout_short_current.sp"])
def test_broken_sweep_fails_the_run(deck, tmp_path):
    assert_fails(deck, r"rout\.inc needs", tmp_path)


# settle.inc, all with the edge's 50 % point at 115 ps and the final value over 0.8 to 1 ns

@pytest.mark.parametrize("deck, expected", [
    # 0 to 100 uA from 100 to 200 ps: 99 uA at 100 + 0.99 * 100 = 199 ps, 199 - 115 = 84 ps
    ("settle_rise.sp", 84),
    # 100 uA to 0 from 100 to 200 ps: 1 uA at 199 ps, 84 ps
    ("settle_fall.sp", 84),
    # 98 uA at 230 ps to 100 uA at 242 ps: 99 uA at 236 ps, 236 - 115 = 121 ps
    ("settle_121ps.sp", 121),
    # 98 uA at 228 ps to 100 uA at 240 ps: 99 uA at 234 ps, 234 - 115 = 119 ps
    ("settle_119ps.sp", 119),
    # first entry at 199 ps, then 100 to 102 uA over 300 to 400 ps and back by 500 ps:
    # above 101 uA from 350 to 450 ps, so the last entry is 450 - 115 = 335 ps
    ("settle_ringing.sp", 335),
    # 100 uA to -2 uA at 200 ps, back to 0 at 300 ps: the last entry through -1 uA is
    # at 250 ps, 250 - 115 = 135 ps
    ("settle_undershoot.sp", 135),
])
def test_settling_time(deck, expected, tmp_path):
    assert figure("settle_ps", deck, tmp_path) == pytest.approx(expected, rel=1e-5)


def test_settling_bound_lies_between_the_close_cases(tmp_path):
    with open(ROOT / "signoff" / "dac.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    bound = next(row["max"] for row in rows if row["name"] == "core_settle")
    assert figure("settle_ps", "settle_119ps.sp", tmp_path) < bound
    assert figure("settle_ps", "settle_121ps.sp", tmp_path) > bound


@pytest.mark.parametrize("deck, message", [
    ("settle_no_current.sp", "needs settle_t and settle_i"),
    ("settle_no_step.sp", "found no step"),
    ("settle_never.sp", "found the current outside the band"),
])
def test_broken_settling_fails_the_run(deck, message, tmp_path):
    assert_fails(deck, rf"settle\.inc {message}", tmp_path)


# settle.inc as cells_step.sp calls it, with the clock edge at 1 ns, the final value over 2.6 to
# 2.95 ns and a step from -300 to 300 uA, so the band is 6 uA wide on either side

@pytest.mark.parametrize("deck, expected", [
    # 294 uA halfway from 288 uA to 300 uA over 1337 to 1361 ps and over 1339 to 1363 ps
    ("settle_349ps.sp", 349),
    ("settle_351ps.sp", 351),
    # the same currents timed from the latest gate crossing at 1.2 ns
    ("settle_149ps.sp", 149),
    ("settle_151ps.sp", 151),
])
def test_settling_of_the_cells(deck, expected, tmp_path):
    assert figure("settle_ps", deck, tmp_path) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("inside, outside, rows", [
    ("settle_349ps.sp", "settle_351ps.sp", ["cells_settle_rise", "cells_settle_fall"]),
    ("settle_149ps.sp", "settle_151ps.sp", ["cells_crossing_rise", "cells_crossing_fall"]),
])
def test_cells_settling_bounds_lie_between_the_close_cases(inside, outside, rows, tmp_path):
    low, high = figure("settle_ps", inside, tmp_path), figure("settle_ps", outside, tmp_path)
    for row in rows:
        assert low < ROWS[row]["max"] < high, row


# crossing.inc, with the clock edge at 1 ns and the window from 1 to 2 ns

@pytest.mark.parametrize("deck, delay, level", [
    # symmetric 30 ps ramps meet halfway, at 0.9 V
    ("crossing_199ps.sp", 199, 0.9),
    ("crossing_201ps.sp", 201, 0.9),
    ("crossing_fall.sp", 115, 0.9),
    # 0.06 u = 1.8 - 0.03 u at u = 20 ps, 0.06 * 20 = 1.2 V
    ("crossing_high.sp", 120, 1.2),
    # swings of 0.01 to 1.81 V and -0.01 to 1.79 V
    ("crossing_level_above.sp", 115, 1.31),
    ("crossing_level_below.sp", 115, 1.29),
])
def test_crossing(deck, delay, level, tmp_path):
    found = figures(CASES / deck, ["cross_ps", "cross_v"], tmp_path)
    assert found == pytest.approx([delay, level], rel=1e-6)


def test_crossing_bounds_lie_between_the_close_cases(tmp_path):
    assert figure("cross_ps", "crossing_199ps.sp", tmp_path) < DELAY_BOUND
    assert figure("cross_ps", "crossing_201ps.sp", tmp_path) > DELAY_BOUND
    assert figure("cross_v", "crossing_level_above.sp", tmp_path) > CROSSING_LEVEL
    assert figure("cross_v", "crossing_level_below.sp", tmp_path) < CROSSING_LEVEL


@pytest.mark.parametrize("deck, message", [
    ("crossing_glitch.sp", "found 2 zero crossings"),
    ("crossing_return.sp", "found 2 zero crossings"),
    ("crossing_none.sp", "found no zero crossing"),
    ("crossing_no_gate.sp", "needs cross_t, cross_p and cross_n"),
    ("crossing_short_gate.sp", "needs cross_t, cross_p and cross_n"),
    ("crossing_no_reference.sp", "needs cross_ref, cross_from and cross_to"),
    ("crossing_window_reversed.sp", "needs cross_from before cross_to"),
    ("crossing_window_late.sp", "needs cross_from before cross_to"),
])
def test_broken_crossing_fails_the_run(deck, message, tmp_path):
    assert_fails(deck, rf"crossing\.inc {message}", tmp_path)


# edge.inc, with the clock edge at 1 ns

@pytest.mark.parametrize("deck, expected", [
    # 50 % points of 30 ps falling edges at 1029 and 1031 ps
    ("edge_29ps.sp", 29),
    ("edge_31ps.sp", 31),
    # 0.6 V a third of the way up a 30 ps ramp from 1100 ps, at 1110 ps
    ("edge_rise.sp", 110),
    # falls at 1029 ps and again at 1315 ps: the first
    ("edge_first.sp", 29),
    # the same signal with the window opened at 1.1 ns: the second
    ("edge_late_window.sp", 315),
    # rises at 1015 ps, then falls at 1115 ps
    ("edge_after_rise.sp", 115),
])
def test_edge(deck, expected, tmp_path):
    assert figure("edge_ps", deck, tmp_path) == pytest.approx(expected, rel=1e-6)


def test_insertion_bound_lies_between_the_close_cases(tmp_path):
    assert figure("edge_ps", "edge_29ps.sp", tmp_path) < INSERTION_BOUND
    assert figure("edge_ps", "edge_31ps.sp", tmp_path) > INSERTION_BOUND


@pytest.mark.parametrize("deck, message", [
    ("edge_wrong_sense.sp", "found no crossing"),
    ("edge_bad_sense.sp", "needs edge_sense of 1"),
    ("edge_no_signal.sp", "needs edge_t and edge_v"),
    ("edge_short_signal.sp", "needs edge_t and edge_v"),
    ("edge_no_level.sp", "needs edge_level"),
    ("edge_window_early.sp", "needs edge_from before edge_to"),
    ("edge_window_reversed.sp", "needs edge_from before edge_to"),
])
def test_broken_edge_fails_the_run(deck, message, tmp_path):
    assert_fails(deck, rf"edge\.inc {message}", tmp_path)


# hold.inc, with a 1.8 V supply and the window from 1 to 2 ns unless the deck says otherwise

@pytest.mark.parametrize("deck, expected", [
    ("hold_99mv.sp", 99),
    ("hold_101mv.sp", 101),
    # high gate 80 mV down and low gate 30 mV up, then the reverse
    ("hold_high_worse.sp", 80),
    ("hold_low_worse.sp", 80),
    # n high and 60 mV over the supply, p 40 mV under ground
    ("hold_n_high.sp", 60),
    # 1.8 - 0.2 V/ns * 0.6 ns = 1.68 V where the window ends at 1.1 ns
    ("hold_clipped.sp", 120),
])
def test_hold(deck, expected, tmp_path):
    assert figure("hold_mv", deck, tmp_path) == pytest.approx(expected, rel=1e-6)


def test_hold_bound_lies_between_the_close_cases(tmp_path):
    assert figure("hold_mv", "hold_99mv.sp", tmp_path) < HOLD_BOUND
    assert figure("hold_mv", "hold_101mv.sp", tmp_path) > HOLD_BOUND


@pytest.mark.parametrize("deck, message", [
    ("hold_swap.sp", "found the gates swapped"),
    ("hold_undecided.sp", "found both gates at one level"),
    ("hold_no_gate.sp", "needs hold_t, hold_p and hold_n"),
    ("hold_short_gate.sp", "needs hold_t, hold_p and hold_n"),
    ("hold_no_supply.sp", "needs hold_vdd, hold_from and hold_to"),
    ("hold_window_late.sp", "needs hold_from before hold_to"),
    ("hold_window_reversed.sp", "needs hold_from before hold_to"),
])
def test_broken_hold_fails_the_run(deck, message, tmp_path):
    assert_fails(deck, rf"hold\.inc {message}", tmp_path)


# mean.inc

@pytest.mark.parametrize("deck, expected", [
    # 1 mA and two triangles of 0.4 ns base over 4 ns: 1 + 2 * 0.5 * 0.4 * peak / 4
    ("mean_1p19ma.sp", 1 + 2 * 0.5 * 0.4 * 1.9 / 4),
    ("mean_1p21ma.sp", 1 + 2 * 0.5 * 0.4 * 2.1 / 4),
    # a ramp of 1 mA/ns over 0.5 to 1.5 ns, whose mean is its value at 1 ns
    ("mean_clipped.sp", 1),
])
def test_mean(deck, expected, tmp_path):
    assert figure("supply_ma", deck, tmp_path) == pytest.approx(expected, rel=1e-6)


def test_supply_bound_lies_between_the_close_cases(tmp_path):
    bound = limit("supply_current")["max"]
    assert figure("supply_ma", "mean_1p19ma.sp", tmp_path) < bound
    assert figure("supply_ma", "mean_1p21ma.sp", tmp_path) > bound


@pytest.mark.parametrize("deck, message", [
    ("mean_no_current.sp", "needs mean_t and mean_y"),
    ("mean_short_current.sp", "needs mean_t and mean_y"),
    ("mean_no_window.sp", "needs mean_from and mean_to"),
    ("mean_window_late.sp", "needs mean_from before mean_to"),
    ("mean_window_reversed.sp", "needs mean_from before mean_to"),
])
def test_broken_mean_fails_the_run(deck, message, tmp_path):
    assert_fails(deck, rf"mean\.inc {message}", tmp_path)


# departure.inc, with the departure at 1 ns and the settled value at 3 ns unless the deck says otherwise

@pytest.mark.parametrize("deck, expected", [
    # halfway down from 0.98 and 1.02 mV above 0.7 V, over 0.5 to 1.5 ns
    ("departure_0p49mv.sp", 0.49),
    ("departure_0p51mv.sp", 0.51),
    # halfway up from 0.6 mV below
    ("departure_below.sp", 0.3),
    # 1 mV over 4 ns, read at 1 and 2.6 ns
    ("departure_drift.sp", 0.4),
])
def test_departure(deck, expected, tmp_path):
    assert figure("departure_mv", deck, tmp_path) == pytest.approx(expected, rel=1e-6)


def test_departure_bounds_lie_between_the_close_cases(tmp_path):
    low, high = figure("departure_mv", "departure_0p49mv.sp", tmp_path), figure("departure_mv", "departure_0p51mv.sp", tmp_path)
    for row in ("cells_vb_departure", "cells_vcas_departure"):
        assert low < ROWS[row]["max"] < high, row


@pytest.mark.parametrize("deck, message", [
    ("departure_no_node.sp", "needs departure_t and departure_v"),
    ("departure_short_node.sp", "needs departure_t and departure_v"),
    ("departure_unordered.sp", "needs departure_t in time order"),
    ("departure_no_reference.sp", "needs departure_at and departure_ref"),
    ("departure_two_instants.sp", "needs departure_at and departure_ref"),
    ("departure_reversed.sp", "needs departure_at before departure_ref"),
    ("departure_late.sp", "needs departure_at before departure_ref"),
    ("departure_early.sp", "needs departure_at before departure_ref"),
])
def test_broken_departure_fails_the_run(deck, message, tmp_path):
    assert_fails(deck, rf"departure\.inc {message}", tmp_path)


# spread.inc

@pytest.mark.parametrize("deck, expected", [
    ("spread_9ps.sp", 9),
    ("spread_11ps.sp", 11),
    ("spread_earliest_first.sp", 7),
    ("spread_earliest_last.sp", 7),
])
def test_spread(deck, expected, tmp_path):
    assert figure("spread_ps", deck, tmp_path) == pytest.approx(expected, rel=1e-6)


def test_spread_bound_lies_between_the_close_cases(tmp_path):
    assert figure("spread_ps", "spread_9ps.sp", tmp_path) < SPREAD_BOUND
    assert figure("spread_ps", "spread_11ps.sp", tmp_path) > SPREAD_BOUND


@pytest.mark.parametrize("deck", ["spread_one.sp", "spread_none.sp"])
def test_too_few_instants_fail_the_run(deck, tmp_path):
    assert_fails(deck, r"spread\.inc needs spread_instants", tmp_path)


def test_cases_use_the_bench_measurements():
    for measurement in ("rout", "settle", "crossing", "edge", "hold", "mean", "spread", "departure"):
        decks = sorted(CASES.glob(f"{measurement}_*.sp"))
        assert decks, measurement
        for deck in decks:
            paths = [(CASES / path).resolve() for path in INCLUDE.findall(deck.read_text())]
            assert paths == [BENCHES / f"{measurement}.inc"], deck.name
    assert INCLUDE.findall((BENCHES / "core.sp").read_text()) == [STANDIN, "rout.inc", "settle.inc"]
    assert INCLUDE.findall((BENCHES / "core_mismatch.sp").read_text()) == [STANDIN]
    assert INCLUDE.findall((BENCHES / "retiming.sp").read_text()) == [
        "edge.inc", "crossing.inc", "spread.inc", "hold.inc", "hold.inc", "mean.inc"]
    assert INCLUDE.findall((BENCHES / "cells_step.sp").read_text()) == ["step.inc"]
    assert INCLUDE.findall((BENCHES / "step.sp").read_text()) == ["step.inc"]
    assert INCLUDE.findall((BENCHES / "step.inc").read_text()) == [
        "crossing.inc", "spread.inc", "settle.inc", "settle.inc", "departure.inc", "departure.inc"]


@pytest.mark.parametrize("measurement, prefix", [
    ("crossing", "cross"), ("edge", "edge"), ("hold", "hold"), ("mean", "mean"), ("spread", "spread"),
    ("departure", "departure"),
])
def test_measurement_keeps_its_own_names(measurement, prefix):
    # the testbench runs several measurements on one plot, so none may touch another's vectors
    lines = [line for line in (BENCHES / f"{measurement}.inc").read_text().splitlines()
             if line.strip() and not line.startswith("*")]
    assert lines[0].startswith(f"unlet {prefix}_")
    assert set(re.findall(r"\b([a-z]+)_[a-z0-9_]+", "\n".join(lines))) == {prefix}


# core testbenches on the ideal stand-in and core of core_ideal.sp

def ideal_bench(bench, parameters, tmp_path):
    """The bench with the ideal cells in place of the rendered stand-in and the core."""
    def resolve(match):
        if match[1] == STANDIN:
            return f".include {CASES / 'core_ideal.sp'}"
        return f".include {(BENCHES / match[1]).resolve()}"

    text = INCLUDE.sub(resolve, (BENCHES / bench).read_text())
    values = " ".join(f"{name}={value}" for name, value in parameters.items())
    title, rest = text.split("\n", 1)
    deck = tmp_path / bench
    deck.write_text(f"{title}\n.param {values}\n{rest}")
    return deck


def ideal_units(currents, rout=((1e9,) * 3, (1e9,) * 3), power=((1,) * 3, (1,) * 3)):
    """Parameters of core_ideal.sp: currents in uA, and resistances in kOhm and gate powers at each end."""
    parameters = {}
    for k, current in enumerate(currents, 1):
        parameters[f"current{k}"] = f"{current}u"
        for end, r, p in zip(("low", "high"), rout, power):
            parameters[f"r{end}{k}"] = f"{r[k - 1]}k"
            parameters[f"p{end}{k}"] = p[k - 1]
    return parameters


def settling(power):
    # the gate ramps over 100 to 130 ps, so the current enters the 1 % band where
    # (t - 100 ps) / 30 ps = 0.99 ** (1 / power), and is timed from the 50 % point at 115 ps
    return 100 + 30 * 0.99 ** (1 / power) - 115


def test_core_figures(tmp_path):
    # unit 2 has its least rout and its slowest settling at the low end, unit 1 at the high end,
    # and unit 3 is alike at both
    currents = (99, 100, 101.5)
    rout_low, rout_high = (3000, 2500, 4000), (2000, 6000, 4000)
    power_low, power_high = (1, 8, 2), (4, 1, 2)
    parameters = ideal_units(currents, (rout_low, rout_high), (power_low, power_high))
    log = clean_log(ideal_bench("core.sp", parameters, tmp_path), tmp_path)

    # the ideal stand-in puts vcas on vb at the low end and 1 V above it at the high end
    assert printed(log, "vcas_offset_v") == pytest.approx([0, 1], abs=1e-9)

    # at 0.9 V each unit adds 0.9 V / r to its current, one line per unit at each end
    expected = [current + 0.9 / r * 1e3 for rout in (rout_low, rout_high) for current, r in zip(currents, rout)]
    assert printed(log, "unit_ua") == pytest.approx(expected, rel=1e-6)

    assert printed(log, "rout_kohm") == pytest.approx([2000, 2500, 4000], rel=1e-6)

    # 14.7 ps for a straight ramp, later for a higher power
    expected = [settling(max(powers)) for powers in zip(power_low, power_high)]
    assert printed(log, "settle_ps") == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("currents", [(99, 100, 101.5), (101.5, 99, 100)])
def test_unit_errors(currents, tmp_path):
    deck = ideal_bench("core_mismatch.sp", ideal_units(currents), tmp_path)
    names = [f"unit{k}_error_pct" for k in (1, 2, 3)]

    # the default 1 TOhm of each unit adds 0.9 pA, which the expected values carry all the same
    units = [current + 0.9 / 1e9 * 1e3 for current in currents]
    mean = sum(units) / 3
    expected = [(unit - mean) / mean * 100 * math.sqrt(3 / 2) for unit in units]
    assert figures(deck, names, tmp_path) == pytest.approx(expected, rel=1e-5)


# retiming testbench on the ideal retimers of retiming_ideal.sp

RETIMING_CODES = [0, 0, 1, 1, 0, 1, 0, 1, 0]


def ideal_retiming(tmp_path, glitch=0, bench="retiming.sp"):
    """A retiming testbench on the ideal cells, with a glitch of that many volts in retimer 3."""
    cells = (CASES / "retiming_ideal.sp").read_text().replace(".param glitch=0", f".param glitch={glitch}")
    assert f".param glitch={glitch}" in cells
    (tmp_path / "retiming_ideal.sp").write_text(cells)
    text = INCLUDE.sub(lambda match: f".include {(BENCHES / match[1]).resolve()}",
                       (BENCHES / bench).read_text())
    title, rest = text.split("\n", 1)
    deck = tmp_path / bench
    deck.write_text(f"{title}\n.include {tmp_path / 'retiming_ideal.sp'}\n{rest}")
    return deck


def test_ideal_latch_row_is_the_generator_output(tmp_path):
    done = subprocess.run([sys.executable, str(CASES / "retiming_ideal.py"), str(tmp_path / "ideal.sp")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "ideal.sp").read_text() == (CASES / "retiming_ideal.sp").read_text()


def test_retiming_figures(tmp_path):
    log = clean_log(ideal_retiming(tmp_path), tmp_path)

    # the latest leaf clock of each retimer: 28 ps at one edge only, 25 ps at all, 22 ps at the first only
    assert printed(log, "insertion_ps") == pytest.approx([28, 25, 22], rel=1e-6)

    # the latest crossing of each: at the third switching edge, the first and the last
    assert printed(log, "delay_ps") == pytest.approx([180, 190, 170], rel=1e-6)

    # the lowest level, 1.8 V * f / (r + f): 20 / 50 of it at one edge of retimer 1,
    # half of it for retimer 2 and 30 / 50 of it at every edge of retimer 3
    assert printed(log, "crossing_v") == pytest.approx([0.72, 0.9, 1.08], rel=1e-6)

    # the worse of the two windows: the repeated code, the alternating period, and both alike
    assert printed(log, "hold_mv") == pytest.approx([40, 60, 35], rel=1e-6)

    # crossings at 150, 190 and 155 ps after the edge at 5 ns
    assert printed(log, "spread_ps") == pytest.approx([40], rel=1e-6)

    # 0.2 + 0.3 + 0.25 mA, and 200 fC at each of the two edges in 4 ns
    assert printed(log, "supply_ma") == pytest.approx([0.75 + 2 * 200e-15 / 4e-9 * 1e3], rel=1e-6)


def test_spread_testbench_on_the_ideal_cells(tmp_path):
    deck = ideal_retiming(tmp_path, bench="retiming_spread.sp")
    log = clean_log(deck, tmp_path)

    # crossings at 150, 190 and 155 ps after the edge at 5 ns, and 150, 160 and 155 ps at 9 ns
    assert printed(log, "spread_ps") == pytest.approx([40], rel=1e-6)


def test_spread_stimulus_is_the_start_of_the_retiming_stimulus():
    full = source_points((BENCHES / "retiming.sp").read_text(), "vt")
    short = source_points((BENCHES / "retiming_spread.sp").read_text(), "vt")
    assert short == full[:len(short)]
    assert short[-1][0] > 9000


def test_retiming_glitch_fails_the_run(tmp_path):
    code, log = run_deck(ideal_retiming(tmp_path, glitch=1), tmp_path)
    assert code != 0, log
    assert re.search(r"(?m)^Error: crossing\.inc found 3 zero crossings", log), log
    assert not re.search(r"(?m)^\w+\s*=\s*\S+\s*$", log), log


def source_points(deck, name):
    """The time and value pairs of a pwl source, in ps and in units of vdd."""
    match = re.search(rf"(?ms)^{name} \S+ \S+ pwl\((.*?)\)", deck)
    assert match, name
    words = match[1].replace("+", " ").split()
    scale = {"{vdd}": 1.0, "0": 0.0}
    return [(float(time.rstrip("p")), scale[value]) for time, value in zip(words[::2], words[1::2])]


def test_retiming_stimulus():
    deck = (BENCHES / "retiming.sp").read_text()

    # clk: 30 ps edges with their 50 % points at 1 ns + k * 2 ns (rising) and 1 ns later (falling)
    clock = re.search(r"(?m)^vclk clk vss pulse\(0 \{vdd\} (\d+)p (\d+)p (\d+)p (\d+)p 2n\)$", deck)
    assert clock, deck
    delay, rise, fall, width = (float(value) for value in clock.groups())
    assert rise == fall == 30
    assert delay + rise / 2 == 1000
    assert rise + width + fall / 2 - rise / 2 == 1000

    # t: each code complete 200 ps before its edge, its complement from 100 ps after it
    edges = [1000 + 2000 * k for k in range(len(RETIMING_CODES))]
    level, changes = RETIMING_CODES[0], []
    for edge, code in zip(edges, RETIMING_CODES):
        if level != code:
            changes.append((edge - 200, code))
        level = 1 - code
        changes.append((edge + 100, level))
    expected = [(0.0, float(RETIMING_CODES[0]))]
    for time, value in changes:
        expected += [(time - 15, 1.0 - value), (time + 15, float(value))]
    assert source_points(deck, "vt") == expected

    # the run ends before the rising edge after the last, which the window of the last crossing reaches
    run = re.search(r"(?m)^tran 5p (\d+)n 0 5p$", deck)
    assert run and float(run[1]) * 1000 == edges[-1] + 2000


def test_retiming_instantiates_the_cells():
    deck = (BENCHES / "retiming.sp").read_text()
    ports = "clk t0 t1 t2 swp1 swn1 swp2 swn2 swp3 swn3 vdd vss".split()
    nets = re.findall(r"(?m)^xdut\s+(.*?)\s+dac_retiming\s*$", deck)
    assert len(nets) == 1
    assert nets[0].split() == "clk t t t swp1 swn1 swp2 swn2 swp3 swn3 vdd vss".split()
    assert len(ports) == len(nets[0].split())

    # one switch pair on each gate pair, its tail sunk to vss, so that no load current reaches vdd
    for k in (1, 2, 3):
        assert re.search(rf"(?m)^xload{k} outp outn swp{k} swn{k} com{k} vss switch_pair$", deck)
        assert re.search(rf"(?m)^itail{k} com{k} vss 100u$", deck)
    elements = [line.split() for line in deck.split(".control")[0].splitlines()
                if line.strip() and line[0].isalpha()]
    on_vdd = sorted(words[0] for words in elements[1:] if "vdd" in words[1:-1])
    assert on_vdd == ["vsupply", "xdut"]
    assert not re.search(r"(?im)^[xm]\S*\s.*\b[wl]\s*=", deck)


# cells_step testbench on the ideal cells of cells_ideal.sp

CELLS_STEP_CODES = [0, 0, 0, 1, 1, 1, 0, 0, 0]


def ideal_cells(rise, fall, settle, vb, vcas, tmp_path, bench="cells_step.sp", cells=CASES / "cells_ideal.sp"):
    """A step bench on the ideal cells, with crossing delays and settling times in ps and bias moves in mV."""
    parameters = {f"rise{k}": f"{value}p" for k, value in enumerate(rise, 1)}
    parameters |= {f"fall{k}": f"{value}p" for k, value in enumerate(fall, 1)}
    parameters |= {"settle_rise": f"{settle[0]}p", "settle_fall": f"{settle[1]}p",
                   "vb_rise": f"{vb[0]}m", "vb_fall": f"{vb[1]}m",
                   "vcas_rise": f"{vcas[0]}m", "vcas_fall": f"{vcas[1]}m"}
    text = INCLUDE.sub(lambda match: f".include {(BENCHES / match[1]).resolve()}",
                       (BENCHES / bench).read_text())
    title, rest = text.split("\n", 1)
    values = " ".join(f"{name}={value}" for name, value in parameters.items())
    deck = tmp_path / bench
    deck.write_text(f"{title}\n.param {values}\n.include {cells}\n{rest}")
    return deck


@pytest.mark.parametrize("rise, fall, vb, vcas", [
    # the larger spread and vcas move at the rising change and the larger vb move at the falling one
    ((150, 190, 160), (160, 150, 175), (0.3, -0.45), (-0.8, 0.2)),
    # and the reverse
    ((160, 150, 175), (150, 190, 160), (-0.45, 0.3), (0.2, -0.8)),
])
def test_cells_step_figures(rise, fall, vb, vcas, tmp_path):
    settle = (330, 340)
    log = clean_log(ideal_cells(rise, fall, settle, vb, vcas, tmp_path), tmp_path)
    assert printed(log, "settle_rise_ps") == pytest.approx([settle[0]], rel=1e-6)
    assert printed(log, "settle_fall_ps") == pytest.approx([settle[1]], rel=1e-6)

    # timed from the latest of the three crossings, a different unit in each direction
    assert printed(log, "crossing_rise_ps") == pytest.approx([settle[0] - max(rise)], rel=1e-6)
    assert printed(log, "crossing_fall_ps") == pytest.approx([settle[1] - max(fall)], rel=1e-6)

    # 40 ps at one change and 25 ps at the other
    assert printed(log, "spread_ps") == pytest.approx([40], rel=1e-6)
    assert printed(log, "vb_departure_mv") == pytest.approx([0.45], rel=1e-6)
    assert printed(log, "vcas_departure_mv") == pytest.approx([0.8], rel=1e-6)


def stimulus_points(codes):
    """The pwl points of t for these codes at the rising edges from 1 ns, in ps and in units of vdd."""
    edges = [1000 + 2000 * k for k in range(len(codes))]
    level, changes = codes[0], []
    for edge, code in zip(edges, codes):
        if level != code:
            changes.append((edge - 200, code))
        level = 1 - code
        changes.append((edge + 100, level))
    points = [(0.0, float(codes[0]))]
    for time, value in changes:
        points += [(time - 15, 1.0 - value), (time + 15, float(value))]
    return points


def test_cells_step_stimulus():
    deck = (BENCHES / "cells_step.sp").read_text()
    clock = re.compile(r"(?m)^vclk .*$")
    assert clock.findall(deck) == clock.findall((BENCHES / "retiming.sp").read_text())
    assert source_points(deck, "vt") == stimulus_points(CELLS_STEP_CODES)

    # the run ends just past the last edge, where the last departure is read, with a 5 ps step
    last = 1000 + 2000 * (len(CELLS_STEP_CODES) - 1)
    run = re.findall(r"(?m)^tran 5p (\S+)n 0 5p$", deck)
    assert len(run) == 1
    assert last < float(run[0]) * 1000 <= last + 100


def cell_ports(name):
    with open(ROOT / "signoff" / "dac.toml", "rb") as handle:
        cells = tomllib.load(handle)["cell"]
    return next(cell["ports"] for cell in cells if cell["name"] == name).split()


def assert_supplies_and_loads(deck):
    """Ideal supplies and reference, and each load returned to node 0 with a meter between it and the pin."""
    assert re.search(r"(?m)^vsupply vdd 0 \{vdd\}$", deck)
    assert re.search(r"(?m)^vground vss 0 0$", deck)
    assert re.search(r"(?m)^iref vdd iref 10u$", deck)
    for side in "pn":
        assert re.search(rf"(?m)^vpin{side} load{side} out{side} 0$", deck)
        assert re.search(rf"(?m)^rload{side} load{side} source{side} 50$", deck)
        assert re.search(rf"(?m)^vsource{side} source{side} 0 0\.9$", deck)
        assert re.search(rf"(?m)^cload{side} load{side} 0 100f$", deck)


def test_cells_step_wires_the_cells_as_the_dac():
    deck = (BENCHES / "cells_step.sp").read_text()
    circuit, control = deck.split(".control")
    instances = {words[-1]: words[1:-1] for words in map(str.split, circuit.splitlines())
                 if words and words[0].startswith("x")}
    assert set(instances) == {"dac_retiming", "dac_core", "dac_bias"}
    retiming = ["t" if port in ("t0", "t1", "t2") else port for port in cell_ports("dac_retiming")]
    assert instances["dac_retiming"] == retiming
    assert instances["dac_core"] == ["iref" if port == "vb" else port for port in cell_ports("dac_core")]
    assert instances["dac_bias"] == cell_ports("dac_bias")
    assert not re.search(r"(?im)^[xm]\S*\s.*\b[wl]\s*=", deck)

    assert_supplies_and_loads(deck)

    # every unit on outn, the first code
    hold = [f"v(xretiming.xretimer{k}.hp)={{vdd}} v(xretiming.xretimer{k}.hn)=0" for k in (1, 2, 3)]
    assert re.findall(r"(?m)^\.ic (.*)$", deck) == [" ".join(hold)]

    lines = [line.strip() for line in control.splitlines()]
    first = next(k for k, line in enumerate(lines) if re.match(r"(tran|op|dc|ac|noise)\b", line))
    assert "set num_threads=1" in lines[:first]
    saved = [line.split()[1:] for line in lines[:first] if line.startswith("save ")]
    assert saved == [[f"v({gate}{k})" for k in (1, 2, 3) for gate in ("swp", "swn")]
                     + ["i(vpinp)", "i(vpinn)", "v(iref)", "v(vcas)"]]

    # no trapezoidal ringing in the pin currents
    assert re.findall(r"(?m)^\.options .*$", circuit) == [".options method=gear"]


# step testbench of the DAC top, on the ideal cells wired as the dac of dac_ideal.sp

IDEAL_DAC = CASES / "dac_ideal.sp"
STEP_CASES = [
    # the larger spread, the later settling and the larger vcas move at the rising change, the larger
    # vb move at the falling one
    ((170, 150, 185), (160, 165, 150), (345, 320), (0.2, -0.35), (0.6, -0.1)),
    # and the reverse
    ((160, 165, 150), (170, 150, 185), (320, 345), (-0.35, 0.2), (-0.1, 0.6)),
]


def ideal_dac(tmp_path, case=STEP_CASES[0], cells=IDEAL_DAC):
    return ideal_cells(*case, tmp_path, bench="step.sp", cells=cells)


def schematic_net(path):
    """Whether xdac.x1.n names a net of the rendered schematic below the dac."""
    instance, *inner, node = path.split(".")
    assert instance == "xdac"
    cell = "dac"
    for name in inner:
        _, elements = netlist.subcircuit(netlist.render(BLOCK, cell), cell)
        cell = next(element.model for element in elements if element.name == name)
    ports, elements = netlist.subcircuit(netlist.render(BLOCK, cell), cell)
    return node in ports or any(node in element.nodes for element in elements)


def test_ideal_dac_is_the_schematic():
    assert netlist.subcircuit(IDEAL_DAC.read_text(), "dac") == netlist.subcircuit(netlist.render(BLOCK, "dac"), "dac")


@pytest.mark.parametrize("rise, fall, settle, vb, vcas", STEP_CASES)
def test_step_figures(rise, fall, settle, vb, vcas, tmp_path):
    log = clean_log(ideal_dac(tmp_path, (rise, fall, settle, vb, vcas)), tmp_path)
    assert printed(log, "settle_rise_ps") == pytest.approx([settle[0]], rel=1e-6)
    assert printed(log, "settle_fall_ps") == pytest.approx([settle[1]], rel=1e-6)

    # timed from the latest of the three crossings, unit 3 at one change and unit 2 at the other
    assert printed(log, "crossing_rise_ps") == pytest.approx([settle[0] - max(rise)], rel=1e-6)
    assert printed(log, "crossing_fall_ps") == pytest.approx([settle[1] - max(fall)], rel=1e-6)

    # 35 ps at one change and 15 ps at the other
    assert printed(log, "spread_ps") == pytest.approx([35], rel=1e-6)
    assert printed(log, "vb_departure_mv") == pytest.approx([0.35], rel=1e-6)
    assert printed(log, "vcas_departure_mv") == pytest.approx([0.6], rel=1e-6)


def test_step_stimulus():
    deck = (BENCHES / "step.sp").read_text()
    cells = (BENCHES / "cells_step.sp").read_text()
    assert re.findall(r"(?m)^vclk .*$", deck) == ["vclk clk vss pulse(0 {vdd} 985p 30p 30p 970p 2n)"]
    assert source_points(deck, "vt") == source_points(cells, "vt") == stimulus_points(CELLS_STEP_CODES)

    # the run of cells_step, which step.inc reads to the edge at 17 ns
    run = re.compile(r"(?m)^tran 5p \S+ 0 5p$")
    assert run.findall(deck) == run.findall(cells) == ["tran 5p 17.05n 0 5p"]


def test_step_wires_the_dac():
    deck = (BENCHES / "step.sp").read_text()
    circuit, control = deck.split(".control")
    elements = [line.split() for line in circuit.splitlines()[1:] if line[:1].isalpha()]
    assert [words for words in elements if words[0][0] in "xm"] == [
        "xdac vdd vss clk t t t iref outp outn dac".split()]
    assert netlist.subcircuit(netlist.render(BLOCK, "dac"), "dac")[0] == "vdd vss clk t0 t1 t2 iref outp outn".split()
    assert not re.search(r"(?im)^[xm]\S*\s.*\b[wl]\s*=", deck)

    assert_supplies_and_loads(deck)
    assert sorted(words[0] for words in elements) == sorted(
        ["vsupply", "vground", "iref", "vclk", "vt", "xdac"]
        + [f"{name}{side}" for side in "pn" for name in ("vpin", "rload", "vsource", "cload")])

    # every unit on outn, the first code, on nodes of the schematic
    hold = [f"v(xdac.xretiming.xretimer{k}.hp)={{vdd}} v(xdac.xretiming.xretimer{k}.hn)=0" for k in (1, 2, 3)]
    assert re.findall(r"(?m)^\.ic (.*)$", deck) == [" ".join(hold)]
    assert all(schematic_net(f"xdac.xretiming.xretimer{k}.{node}") for k in (1, 2, 3) for node in ("hp", "hn"))

    lines = [line.strip() for line in control.splitlines()]
    first = next(k for k, line in enumerate(lines) if re.match(r"(tran|op|dc|ac|noise)\b", line))
    assert "set num_threads=1" in lines[:first]
    gates = [f"xdac.{gate}{k}" for k in (1, 2, 3) for gate in ("swp", "swn")]
    saved = [line.split()[1:] for line in lines[:first] if line.startswith("save ")]
    assert saved == [[f"v({gate})" for gate in gates] + ["i(vpinp)", "i(vpinn)", "v(iref)", "v(xdac.vcas)"]]
    assert all(schematic_net(node) for node in gates + ["xdac.vcas"])

    # the probes that step.inc reads, after the transient
    probes = {name: value for name, value in re.findall(r"(?m)^set (step_\w+) = (\S+)$", control)}
    assert probes == {"step_swp": "xdac.swp", "step_swn": "xdac.swn", "step_vb": "iref", "step_vcas": "xdac.vcas"}
    assert re.findall(r"(?m)^\.include .*$", control) == [".include step.inc"]

    assert re.findall(r"(?m)^\.options .*$", circuit) == [".options method=gear"]


@pytest.mark.parametrize("line, garbled, include", [
    # a gate probe naming no net
    ("set step_swp = xdac.swp\n", "set step_swp = xdac.gate\n", "crossing"),
    # a bias probe naming no net, which would otherwise read vb a second time
    ("set step_vcas = xdac.vcas\n", "set step_vcas = xdac.cascode\n", "departure"),
    # a probe left unset
    ("set step_vb = iref\n", "", "step"),
], ids=["gate", "bias", "unset"])
def test_garbled_step_probe_fails_the_run(line, garbled, include, tmp_path):
    deck = ideal_dac(tmp_path)
    text = deck.read_text()
    assert text.count(line) == 1
    deck.write_text(text.replace(line, garbled))
    assert_fails(deck, rf"{include}\.inc needs", tmp_path)


def test_gate_missing_from_the_top_cell_fails_the_run(tmp_path):
    # unit 3's swn under another name: the run must stop, not measure unit 3 on unit 2's swn
    text = IDEAL_DAC.read_text()
    assert text.count(" swn3 ") == 2
    cells = tmp_path / "dac_ideal.sp"
    cells.write_text(text.replace(" swn3 ", " gate3 ").replace(".include cells_ideal.sp",
                                                                 f".include {CASES / 'cells_ideal.sp'}"))
    assert_fails(ideal_dac(tmp_path, cells=cells), r"crossing\.inc needs", tmp_path)


# bias stand-in and the core's replica segment

def _devices(text):
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    header, devices = lines[0], {}
    assert lines[-1][:2] == [".ends", header[1]]
    for words in lines[1:-1]:
        values = dict(word.split("=", 1) for word in words if "=" in word and "'" not in word)
        devices[words[0]] = ([word for word in words[1:] if "=" not in word], values)
    return header, devices


def test_bias_standin_follows_the_sizing():
    sizes = netlist.read_sizes(BLOCK)
    header, devices = _devices(netlist.render(BLOCK, "bias_standin", sizes))
    cascode = sizes["cascode"]
    assert header[:6] == [".subckt", "bias_standin", "vb", "vcas", "rep", "vss"]

    # cascode at the unit's current density, drain on vb, source on the replica drain
    nodes, values = devices["xcascode"]
    assert nodes[:4] == ["vb", "vcas", "rep", "vss"]
    assert nodes[-1] == netlist.device_model(cascode["device"], cascode["w"])
    width = cascode["w"] * cascode.get("nf", 1) / sizes["segments"]
    assert float(values["w"]) * float(values.get("m", 1)) == pytest.approx(width)
    assert float(values["l"]) == pytest.approx(cascode["l"])


def limit_corners():
    with open(ROOT / "signoff" / "dac.limits.toml", "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def test_sizing_gives_each_corner_its_window():
    windows = netlist.read_sizes(BLOCK)["bias"]
    corners = limit_corners()
    assert list(windows) == list(corners)
    for name, corner in corners.items():
        window = windows[name]
        assert (window["vdd"], window["temp"]) == (corner["vdd"], corner["temp"]), name
        assert 0 < window["vcas_offset_min"] < window["vcas_offset_max"], name


def standin_deck(vdd, temp, tmp_path):
    """The rendered stand-in at one supply and temperature, a resistor in place of its cascode,
    with vdd set twice as signoff sets it."""
    sizes = netlist.read_sizes(BLOCK)
    text = netlist.render(BLOCK, "bias_standin", sizes)
    assert re.search(r"(?m)^\.subckt bias_standin vb vcas rep vss high=0$", text)
    model = netlist.device_model(sizes["cascode"]["device"], sizes["cascode"]["w"])
    deck = tmp_path / "standin.sp"
    deck.write_text(f"bias stand-in at {vdd} V and {temp} C\n.param vdd=1.8\n"
                    f".subckt {model} d g s b w=1 l=1\nrchannel d s 1meg\n.ends {model}\n{text}"
                    "vb vb 0 0.7\n"
                    "xlow vb vcas_low rep 0 bias_standin\n"
                    "xhigh vb vcas_high rep 0 bias_standin high=1\n"
                    ".control\nop\nlet low_v = v(vcas_low) - v(vb)\nlet high_v = v(vcas_high) - v(vb)\n"
                    "print low_v high_v\n.endc\n"
                    f".temp {temp}\n.param vdd={vdd}\n.end\n")
    return deck


@pytest.mark.parametrize("name", ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
def test_standin_takes_its_corners_window(name, tmp_path):
    corner = limit_corners()[name]
    window = netlist.read_sizes(BLOCK)["bias"][name]
    found = figures(standin_deck(corner["vdd"], corner["temp"], tmp_path), ["low_v", "high_v"], tmp_path)
    assert found == pytest.approx([window["vcas_offset_min"], window["vcas_offset_max"]], abs=1e-9)


@pytest.mark.parametrize("vdd, temp", [
    # the typical supply at the hot temperature, and a supply between the corners
    (1.8, 125),
    (1.75, 27),
])
def test_standin_off_the_corners_fails_the_run(vdd, temp, tmp_path):
    code, log = run_deck(standin_deck(vdd, temp, tmp_path), tmp_path)
    assert code != 0, log
    assert re.search(r"(?m)^Error: The operating point could not be simulated", log), log
    assert not re.search(r"(?m)^\w+\s*=\s*\S+\s*$", log), log


def test_core_replica_is_one_segment():
    # the stand-in sets vb on the core's own replica, one source segment on one degeneration segment
    sizes = netlist.read_sizes(BLOCK)
    _, devices = _devices(netlist.render(BLOCK, "dac_core", sizes))
    source, degeneration = sizes["source"], sizes["degeneration"]
    drains = [name for name, (nodes, _) in devices.items() if nodes[0] == "rep"]
    assert len(drains) == 1
    nodes, values = devices[drains[0]]
    assert nodes[1] == "vb" and nodes[3] == "vss"
    source_net = nodes[2]
    assert nodes[-1] == netlist.device_model(source["device"], source["w"])
    assert float(values["w"]) == pytest.approx(source["w"])
    assert float(values["l"]) == pytest.approx(source["l"])

    resistors = [name for name, (nodes, _) in devices.items() if nodes[0] == source_net]
    assert len(resistors) == 1
    nodes, values = devices[resistors[0]]
    assert nodes[1:3] == ["vss", "vss"]
    assert nodes[-1] == netlist.device_model(degeneration["device"], degeneration["w"])
    assert float(values["l"]) == pytest.approx(degeneration["l"])


# testbench netlists

def core_ports():
    with open(ROOT / "signoff" / "dac.toml", "rb") as handle:
        cells = tomllib.load(handle)["cell"]
    return next(cell["ports"] for cell in cells if cell["name"] == "dac_core").split()


@pytest.mark.parametrize("bench", ["core.sp", "core_mismatch.sp"])
def test_bench_instantiates_dac_core(bench):
    ports = core_ports()
    header = netlist.render(BLOCK, "dac_core").splitlines()[0].split()
    assert header[2:] == ports
    assert ports == "vb vcas rep swp1 swn1 swp2 swn2 swp3 swn3 outp outn vss".split()
    deck = (BENCHES / bench).read_text()
    assert re.findall(r"(?m)^xdut\s+(.*?)\s+dac_core\s*$", deck) == [" ".join(ports)]
    assert re.search(r"(?m)^xstandin vb vcas rep vss bias_standin\b", deck)


@pytest.mark.parametrize("bench", ["core.sp", "core_mismatch.sp"])
def test_bench_sizes_come_from_the_netlists(bench):
    sizes = netlist.read_sizes(BLOCK)
    deck = (BENCHES / bench).read_text()
    assert not re.search(r"(?im)^[xm]\S*\s.*\b[wl]\s*=", deck)

    # the replica is one segment, so iref must carry one segment's current
    reference = re.search(r"(?m)^iref vdd vb (\d+(?:\.\d+)?)u$", deck)
    assert reference, bench
    assert float(reference[1]) * 1e-6 == pytest.approx(sizes["unit_current"] / sizes["segments"])


# bias testbench

BIAS_PORTS = "iref vcas rep vdd vss".split()
IDEAL_BIAS = {"offset": 0.38, "bias_current": "20u", "vto": 0.4, "gamma": 0.5, "phi": 0.7,
              "current1": "99u", "current2": "100u", "current3": "101.5u",
              "source1": 0.1, "source2": 0.12, "source3": 0.09,
              "drain1": 0.35, "drain2": 0.3, "drain3": 0.4, "com1": 0.55, "com2": 0.6, "com3": 0.5}


def ideal_bias_bench(parameters, tmp_path):
    """bias.sp on the ideal cells of bias_ideal.sp, which signoff would otherwise supply."""
    probes = tmp_path / "probes.spice"
    probes.write_text(netlist.render(BLOCK, "probes"))
    text = (BENCHES / "bias.sp").read_text().replace(f".include {PROBES}", f".include {probes}")
    title, rest = text.split("\n", 1)
    values = " ".join(f"{name}={value}" for name, value in parameters.items())
    deck = tmp_path / "bias.sp"
    deck.write_text(f"{title}\n.param {values}\n.include {CASES / 'bias_ideal.sp'}\n{rest}")
    return deck


def level1_vdsat(gate, source):
    """Vgs less the threshold with the body term, for the level 1 nfet of bias_ideal.sp."""
    threshold = IDEAL_BIAS["vto"] + IDEAL_BIAS["gamma"] * (
        math.sqrt(IDEAL_BIAS["phi"] + source) - math.sqrt(IDEAL_BIAS["phi"]))
    return gate - source - threshold


def test_bias_figures(tmp_path):
    log = clean_log(ideal_bias_bench(IDEAL_BIAS, tmp_path), tmp_path)

    # 10 uA into the 70 kOhm replica
    vb = 10e-6 * 70e3
    assert printed(log, "vb_v") == pytest.approx([vb], rel=1e-6)
    assert printed(log, "vcas_v") == pytest.approx([vb + IDEAL_BIAS["offset"]], rel=1e-6)
    assert printed(log, "vcas_offset_v") == pytest.approx([IDEAL_BIAS["offset"]], rel=1e-6)
    assert printed(log, "supply_ua") == pytest.approx([20], rel=1e-6)

    # each unit alone on outp, in unit order
    assert printed(log, "unit_ua") == pytest.approx([99, 100, 101.5], rel=1e-6)

    # level 1: Vdsat = Vgs - vto - gamma (sqrt(phi + Vsb) - sqrt(phi)), with Vsb the source net
    vcas = vb + IDEAL_BIAS["offset"]
    margins, cascodes = [], []
    for k in (1, 2, 3):
        source, drain, com = (IDEAL_BIAS[f"{net}{k}"] for net in ("source", "drain", "com"))
        margins.append((drain - source - level1_vdsat(vb, source)) * 1e3)
        cascodes.append((com - drain - level1_vdsat(vcas, drain)) * 1e3)
    assert printed(log, "margin_mv") == pytest.approx(margins, rel=1e-6)
    assert printed(log, "cascode_mv") == pytest.approx(cascodes, rel=1e-6)

    # unit 2 worked out: Vgs 0.58 V, threshold 0.4 + 0.5 (sqrt(0.82) - sqrt(0.7)) = 0.4344 V
    assert margins[1] == pytest.approx((0.3 - 0.12 - (0.58 - 0.4344)) * 1e3, abs=0.1)


def test_bias_bench_instantiates_the_cells():
    header = netlist.render(BLOCK, "dac_bias").splitlines()[0].split()
    assert header[2:] == BIAS_PORTS
    deck = (BENCHES / "bias.sp").read_text()

    # the bias block's own supply pin goes through the meter, and iref is the core's vb
    assert re.findall(r"(?m)^xbias\s+(.*?)\s+dac_bias\s*$", deck) == ["iref vcas rep vdd_bias vss"]
    assert re.search(r"(?m)^vmeter vdd vdd_bias 0$", deck)
    core = ["iref" if port == "vb" else port for port in core_ports()]
    assert re.findall(r"(?m)^xcore\s+(.*?)\s+dac_core\s*$", deck) == [" ".join(core)]

    sizes = netlist.read_sizes(BLOCK)
    reference = re.search(r"(?m)^iref vdd iref (\d+(?:\.\d+)?)u$", deck)
    assert reference
    assert float(reference[1]) * 1e-6 == pytest.approx(sizes["unit_current"] / sizes["segments"])


def test_bias_probes_copy_a_source_segment_and_a_cascode_finger():
    sizes = netlist.read_sizes(BLOCK)
    _, elements = netlist.subcircuit(netlist.render(BLOCK, "probes"), "source_probe")
    assert [(e.model, e.values) for e in elements] == [
        (netlist.device_model("nfet_01v8", sizes["source"]["w"]), {"w": sizes["source"]["w"], "l": sizes["source"]["l"]})]
    _, elements = netlist.subcircuit(netlist.render(BLOCK, "probes"), "cascode_probe")
    assert [(e.model, e.values) for e in elements] == [
        (netlist.device_model("nfet_01v8", sizes["cascode"]["w"]), {"w": sizes["cascode"]["w"], "l": sizes["cascode"]["l"]})]
    deck = (BENCHES / "bias.sp").read_text()
    assert INCLUDE.findall(deck) == [PROBES]
    for k in (1, 2, 3):
        assert re.findall(rf"(?m)^xprobe{k} probe_drain{k} probe_gate{k} vss probe_body{k} source_probe$", deck)
        assert re.findall(rf"(?m)^xprobe_cascode{k} probe_cascode_drain{k} probe_cascode_gate{k} vss "
                          rf"probe_cascode_body{k} cascode_probe$", deck)
        assert f"eprobe_gate{k} probe_gate{k} vss vol='v(iref) - v(xcore.s{k})'" in deck
        assert f"eprobe_drain{k} probe_drain{k} vss vol='v(xcore.cs{k}) - v(xcore.s{k})'" in deck
        assert f"eprobe_body{k} probe_body{k} vss vol='-v(xcore.s{k})'" in deck
