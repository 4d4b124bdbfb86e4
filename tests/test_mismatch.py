import math
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import chi2

from javor import mismatch, spice
from javor.tech import sky130a

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
COUNT = 400


# synthetic data

def ekv_current(gate):
    # a smooth weak-to-strong inversion curve with its slope, for the synthetic sweeps
    slope = 2 * 1.3 * 0.0258
    x = (gate - 0.55) / slope
    soft = np.logaddexp(0, x)
    return 1e-5 * soft ** 2, 1e-5 * 2 * soft / (1 + np.exp(-x)) / slope


def synthetic_transistors(avt, abeta, counts, seed=11):
    """Samples of the linear model dI/I = -(gm/I) dVt + dbeta, taken through the sweep extraction."""
    rng = np.random.default_rng(seed)
    gate = np.round(np.arange(0.64, 1.0101, 0.01), 9)
    current, transconductance = ekv_current(gate)
    samples, drawn = {}, {}
    for (w, l), count in counts.items():
        root = math.sqrt(w * l)
        dvt = rng.normal(0, avt / root, count)
        dbeta = rng.normal(0, abeta / root, count)
        currents = current[:, None] * (1 + dbeta) - transconductance[:, None] * dvt
        samples[(w, l)] = mismatch.transistor_samples(gate, currents)
        drawn[(w, l)] = (dvt, dbeta)
    return samples, drawn


RESISTOR = {"rsheet": 325.0, "rhead": 250.0, "head_ohm": 10.0, "body": 0.02}


def synthetic_resistors(widths, counts, seed=12):
    rng = np.random.default_rng(seed)
    samples = {}
    for width in widths:
        samples[width] = {}
        for length, count in counts.items():
            head = rng.normal(0, RESISTOR["head_ohm"], count)
            body = rng.normal(0, RESISTOR["body"] / math.sqrt(width * length), count)
            samples[width][length] = (RESISTOR["rhead"] + head
                                      + RESISTOR["rsheet"] * length / width * (1 + body))
    return samples


# fit math

def test_extraction_recovers_each_instance():
    samples, drawn = synthetic_transistors(5e-3, 0.01, {(4.0, 1.0): COUNT})
    dvt, dbeta = drawn[(4.0, 1.0)]
    found = samples[(4.0, 1.0)]

    # the mean device stands in for the nominal one, so only the offsets differ
    assert np.allclose(found["dvt"] - found["dvt"].mean(), dvt - dvt.mean(), atol=2e-5)
    assert np.allclose(found["dbeta"] - found["dbeta"].mean(), dbeta - dbeta.mean(), atol=2e-4)
    assert found["misfit"] < 0.02


def test_threshold_and_gain_solves_two_biases():
    relative = np.array([[-12 * 0.002 + 0.01, -4 * 0.002 + 0.01], [12 * 0.001, 4 * 0.001]])
    dvt, dbeta = mismatch.threshold_and_gain(relative, (12.0, 4.0))
    assert dvt == pytest.approx([0.002, -0.001])
    assert dbeta == pytest.approx([0.01, 0.0], abs=1e-15)

    with pytest.raises(ValueError, match="too close"):
        mismatch.threshold_and_gain(relative, (12.0, 11.5))


def test_pelgrom_fit_returns_known_coefficients():
    avt, abeta = 5e-3, 0.01
    samples, _ = synthetic_transistors(avt, abeta, {size: COUNT for size in mismatch.TRANSISTOR_SIZES})
    found = mismatch.fit({"nfet_01v8": samples})["nfet_01v8"]

    # a sample sigma of n = 400 has a relative standard error of 1/sqrt(2 (n - 1)) = 3.5 %, and the fit
    # averages four sizes, so 1.8 %; four standard errors gives 7 %
    tolerance = 4 / math.sqrt(2 * (COUNT - 1) * len(mismatch.TRANSISTOR_SIZES))
    assert found["avt"] == pytest.approx(avt, rel=tolerance)
    assert found["abeta"] == pytest.approx(abeta, rel=tolerance)
    assert len(found["sizes"]) == len(mismatch.TRANSISTOR_SIZES)
    for row in found["sizes"]:
        assert row["sigma_vt"] == pytest.approx(row["fit_vt"], rel=4 / math.sqrt(2 * (COUNT - 1)))


def test_resistor_fit_returns_known_coefficients():
    samples = synthetic_resistors((1.41, 2.85), {length: COUNT for length in mismatch.RESISTOR_LENGTHS})
    found = mismatch.fit({"res_high_po": samples})["res_high_po"]

    for width in (1.41, 2.85):
        entry = found[width]
        # a mean of n = 400 scatters by sqrt(var / n), under 2 ohm in 14 kohm at 60 um, which leaves
        # Rsheet within 0.01 % and Rhead within 0.5 ohm (one standard error)
        assert entry["rsheet"] == pytest.approx(RESISTOR["rsheet"], rel=1e-3)
        assert entry["rhead"] == pytest.approx(RESISTOR["rhead"], abs=2.0)
        # every sample variance carries a sqrt(2 / 399) = 7 % standard error; over 300 seeds of this
        # generator that left body within 3 % (1.41 um) to 7 % (2.85 um, where the head dominates) and
        # head_ohm within 3 to 5 % (one standard error), so the tolerances are four of the larger
        assert entry["body"] == pytest.approx(RESISTOR["body"], rel=0.3)
        assert entry["head_ohm"] == pytest.approx(RESISTOR["head_ohm"], rel=0.2)
        assert entry["head"] == pytest.approx(entry["head_ohm"] / entry["rhead"])
        assert [row["l"] for row in entry["sizes"]] == sorted(mismatch.RESISTOR_LENGTHS)


def test_fits_do_not_depend_on_order():
    counts = {(1.0, 0.5): 300, (4.0, 1.0): 500, (10.0, 2.0): 350, (2.0, 4.0): 450}
    samples, _ = synthetic_transistors(4e-3, 0.008, counts)
    reverse = dict(reversed(list(samples.items())))
    assert list(reverse) != list(samples)
    forward = mismatch.fit({"nfet_01v8": samples})["nfet_01v8"]
    backward = mismatch.fit({"nfet_01v8": reverse})["nfet_01v8"]
    assert backward["avt"] == pytest.approx(forward["avt"], rel=1e-12)
    assert backward["abeta"] == pytest.approx(forward["abeta"], rel=1e-12)

    resistors = synthetic_resistors((2.85, 0.69), {60.0: 300, 2.0: 500, 20.0: 400})
    flipped = {width: dict(reversed(list(lengths.items()))) for width, lengths in reversed(list(resistors.items()))}
    forward = mismatch.fit({"res_high_po": resistors})["res_high_po"]
    backward = mismatch.fit({"res_high_po": flipped})["res_high_po"]
    for width in (0.69, 2.85):
        for key in ("body", "head_ohm", "rhead", "rsheet"):
            assert backward[width][key] == pytest.approx(forward[width][key], rel=1e-9)


# kit parameters

def test_kit_coefficients_of_both_model_sets():
    combined = mismatch.kit_coefficients("combined")
    assert combined["nfet_01v8"]["avt"] == pytest.approx(3.356e-3)
    assert combined["nfet_01v8"]["abeta"] == 0.0
    assert combined["res_high_po"][1.41]["body"] == pytest.approx(2.06e-2)
    assert combined["res_high_po"][1.41]["head"] == pytest.approx(6.3e-2 / math.sqrt(1.41))
    assert combined["res_high_po"][1.41]["dl"] == pytest.approx(0.247)

    # delvto of a 4 x 1 um device: (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999) = 1.0978
    vt, beta = mismatch.sigma(combined, "nfet_01v8", 4.0, 1.0)
    assert vt == pytest.approx(3.356e-3 * 1.056 * 1.02625 * 1.013 / 2, rel=1e-6)
    assert beta == 0.0

    discrete = mismatch.kit_coefficients("discrete")
    assert discrete["nfet_01v8"]["avt"] == pytest.approx(3.356e-3)
    assert discrete["nfet_01v8"]["abeta"] == pytest.approx(3.443e-3)
    entry = discrete["res_high_po"][1.41]
    assert entry["body"] == pytest.approx(0.0354)
    assert entry["head_ohm"] == pytest.approx(0.033 * 254.77)
    assert entry["rsheet"] == pytest.approx(230.05 * 1.41)

    rows = mismatch.compare(combined, discrete)
    assert [len(row) for row in rows] == [3] * len(rows)
    assert rows[0][0] == "nfet_01v8 4x1 sigma(dVt) mV"


def fake_kit(root, vth0_line):
    folder = root / "libs.ref" / "sky130_fd_pr" / "spice"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_pr__nfet_01v8__mismatch.corner.spice").write_text(
        "* SKY130 Spice File.\n"
        f"{vth0_line}\n"
        ".param sky130_fd_pr__nfet_01v8__toxe_slope=3.443e-03\n"
        ".param sky130_fd_pr__nfet_01v8__voff_slope=0.007\n")
    return root


def test_missing_kit_parameter_is_named(tmp_path, monkeypatch):
    # the slope survives only in a comment, which does not count
    root = fake_kit(tmp_path, "* .param sky130_fd_pr__nfet_01v8__vth0_slope=3.356e-03")
    monkeypatch.setattr(sky130a, "kit_root", lambda kit=sky130a.KIT: str(root))
    with pytest.raises(spice.SpiceError, match="has no parameter sky130_fd_pr__nfet_01v8__vth0_slope"):
        mismatch.kit_coefficients("discrete")


def test_missing_kit_file_is_named(tmp_path, monkeypatch):
    root = fake_kit(tmp_path, ".param sky130_fd_pr__nfet_01v8__vth0_slope=3.356e-03")
    monkeypatch.setattr(sky130a, "kit_root", lambda kit=sky130a.KIT: str(root))
    with pytest.raises(spice.SpiceError, match=r"the kit has no .*res_high_po_0p69\.model\.spice"):
        mismatch.kit_coefficients("discrete")


# ngspice output

def case_layout(count=3):
    _, layout = mismatch.deck("", transistors=((1.0, 0.5),), resistors={}, count=count)
    return layout


def test_complete_output_is_read():
    (entry,) = mismatch.read(CASES / "complete", case_layout())
    assert entry["data"].shape == (38, 3)
    assert entry["gate"][1] == pytest.approx(0.65)


@pytest.mark.parametrize("case, message", [
    ("truncated", r"line 38 is garbled \(5 fields, expected 8\)"),
    ("short", "holds 20 sweep points, expected 38"),
])
def test_broken_output_fails(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        mismatch.read(CASES / case, case_layout())


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no sweep output"):
        mismatch.read(tmp_path, case_layout())


def test_output_with_other_instances_fails():
    with pytest.raises(spice.SpiceError, match="expected 10"):
        mismatch.read(CASES / "complete", case_layout(count=4))


# monte carlo against the fitted body term

def test_long_segment_lands_in_its_chi_square_band(tmp_path):
    width, length, count = 1.41, 51.0, 30
    samples = mismatch.monte_carlo("combined", tmp_path / "fit", seed=1, count=COUNT, transistors=(),
                                   resistors={width: mismatch.RESISTOR_LENGTHS})
    fitted = mismatch.fit(samples)
    predicted, resistance = mismatch.sigma(fitted, "res_high_po", width, length)

    check = mismatch.monte_carlo("combined", tmp_path / "check", seed=2, count=count, transistors=(),
                                 resistors={width: (length,)})
    values = check["res_high_po"][width][length]
    measured = float(np.std(values, ddof=1))

    # (n - 1) s^2 / sigma^2 follows chi-square with n - 1 degrees of freedom
    low, high = (predicted * math.sqrt(chi2.ppf(p, count - 1) / (count - 1)) for p in (0.025, 0.975))
    assert low <= measured <= high, f"sigma {measured:.2f} ohm, band {low:.2f} to {high:.2f} ohm"
    assert float(np.mean(values)) == pytest.approx(resistance, rel=0.01)
