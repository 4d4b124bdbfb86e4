import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "blocks" / "dac" / "benches"

spec = importlib.util.spec_from_file_location("step_check", BENCHES / "step_check.py")
step_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_check)

LOG = """\
Note: Compatibility modes selected: hs a
No. of Data Rows : 19185
insertion_ps = 1.9078171148e+01
insertion_ps = 1.9110617070e+01
delay_ps = 2.1230935081e+02
crossing_v = 1.6957963004e+00
hold_mv = 3.4374147815e+00
supply_ma = 6.8716339892e-01
Note: Simulation executed from .control section
"""


def test_printed_figures_are_read_in_order():
    figures = step_check.parse_figures(LOG)
    assert list(figures) == ["insertion_ps", "delay_ps", "crossing_v", "hold_mv", "supply_ma"]
    assert figures["insertion_ps"] == pytest.approx([19.078171148, 19.11061707])
    assert figures["crossing_v"] == pytest.approx([1.6957963004])


def test_equal_runs_pass():
    figures = step_check.parse_figures(LOG)
    rows = step_check.compare(figures, figures)
    assert step_check.passes(rows)
    assert [row[0] for row in rows[:2]] == ["insertion_ps 1", "insertion_ps 2"]


@pytest.mark.parametrize("name, committed, inside, past", [
    ("delay_ps", 212.3, 212.79, 212.81),
    ("insertion_ps", 19.1, 18.61, 18.59),
    ("spread_ps", 0.22, 0.71, 0.73),
    ("hold_mv", 3.44, 4.43, 4.45),
    ("crossing_v", 1.6958, 1.69679, 1.69681),
])
def test_tolerance_edges(name, committed, inside, past):
    assert step_check.passes(step_check.compare({name: [committed]}, {name: [inside]}))
    rows = step_check.compare({name: [committed]}, {name: [past]})
    assert rows[0][5] == "over"
    assert not step_check.passes(rows)


def test_one_cell_past_its_tolerance_fails():
    committed = {"delay_ps": [212.3, 212.5, 212.4]}
    fine = {"delay_ps": [212.3, 213.1, 212.4]}
    rows = step_check.compare(committed, fine)
    assert [row[5] for row in rows] == ["ok", "over", "ok"]
    assert not step_check.passes(rows)


def test_a_figure_without_a_tolerance_is_printed_only():
    rows = step_check.compare({"supply_ma": [0.687]}, {"supply_ma": [0.9]})
    assert rows[0][5] == "not judged"
    assert step_check.passes(rows)


def test_a_missing_figure_fails():
    committed = step_check.parse_figures(LOG)
    fine = step_check.parse_figures(LOG.replace("hold_mv = 3.4374147815e+00\n", ""))
    rows = step_check.compare(committed, fine)
    assert ("hold_mv", 3.4374147815, None, None, 1.0, "missing") in rows
    assert not step_check.passes(rows)


def test_a_missing_value_of_a_repeated_figure_fails():
    rows = step_check.compare({"insertion_ps": [19.1, 19.1]}, {"insertion_ps": [19.1]})
    assert rows[1][5] == "missing"
    assert not step_check.passes(rows)


@pytest.mark.parametrize("line", ["delay_ps = 2.12e+02x", "delay_ps = failed", "delay_ps =", "delay_ps = 2.1.2"])
def test_a_garbled_line_fails(line):
    committed = step_check.parse_figures(LOG)
    fine = step_check.parse_figures(LOG.replace("delay_ps = 2.1230935081e+02", line))
    assert math.isnan(fine["delay_ps"][0])
    rows = step_check.compare(committed, fine)
    assert [row[5] for row in rows if row[0] == "delay_ps"] == ["garbled"]
    assert not step_check.passes(rows)


def test_no_figures_fail():
    assert not step_check.passes(step_check.compare({}, {}))


def test_fine_deck_keeps_the_stop_time_and_makes_includes_absolute():
    text = "title\n.control\ntran 5p 19n 0 5p\n\nlet x = 1\n.include edge.inc\n.include /abs/hold.inc\n.endc\n"
    deck = step_check.fine_deck(text, BENCHES)
    assert "\ntran 1p 19n 0 1p\n\nlet x = 1\n" in deck
    assert f"\n.include {BENCHES / 'edge.inc'}\n" in deck
    assert "\n.include /abs/hold.inc\n" in deck


def test_fine_deck_gives_a_start_time_where_the_deck_has_none():
    assert "tran 1p 11n 0 1p" in step_check.fine_deck(".control\ntran 5p 11n\n.endc\n", BENCHES)


@pytest.mark.parametrize("text", [".control\nop\n.endc\n", ".control\ntran 5p 1n 0 5p\ntran 5p 2n 0 5p\n.endc\n"])
def test_fine_deck_needs_one_transient(text):
    with pytest.raises(ValueError, match="tran lines"):
        step_check.fine_deck(text, BENCHES)


def test_committed_retiming_decks_run_at_5ps():
    for bench, stop in (("retiming.sp", "19n"), ("retiming_spread.sp", "11n")):
        runs = step_check.TRAN.findall((BENCHES / bench).read_text())
        assert [words.split() for _, words in runs] == [["5p", stop, "0", "5p"]], bench
