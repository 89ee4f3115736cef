# ----------------------------------------------------------------------------
# test_sigma.py    tests of the model's sigmas against the samples
# ----------------------------------------------------------------------------

import math
import os
import random

import pytest

from tumref import sigma
from tumref.samples import SampleError

CORNER = "tt_27C_1v80"
NOMINAL = [1.0, 2.0, 4.0, 8.0, 16.0]


def trim_log(reading, weights):
    lines = ["iref_error_pct = -0.5", "code = 16", f"reading_na = {reading}", "flagged = 0"]
    lines += [f"weight_bit{bit} = {weight}" for bit, weight in enumerate(weights)]
    return "\n".join(lines) + "\n"


def write_log(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "command.log"), "w") as handle:
        handle.write(text)


def write_trim(root, logs):
    """logs: sample number to command.log text, beside the nominal run."""
    folder = root / "corners" / f"trim.{CORNER}" / "spec" / "trim"
    write_log(folder / f"{CORNER}_temp_27.0_vdd_1.8", trim_log(100.0, NOMINAL))
    for sample, text in logs.items():
        write_log(folder / f"{CORNER}_temp_27.0_vdd_1.8_sample_{sample}", text)
    return folder


def write_model(root, untrimmed, unit):
    folder = root / "signoff" / "model.tt" / "spec" / "model"
    write_log(folder / f"{CORNER}_temp_27.0_vdd_1.8",
              "held out code 1            +0.023%  bound 0.5%\n"
              f"trim_yield_pct = 100\nunit_sigma_pct = {unit}\nuntrimmed_sigma_pct = {untrimmed}\n")
    return folder


def drawn_runs(count=30, unit_sigma=0.02, seed=5):
    """Readings and weights of count parts whose 63 trim units scatter by unit_sigma."""
    rng = random.Random(seed)
    runs = []
    for _ in range(count):
        units = [math.exp(rng.gauss(0, unit_sigma)) for _ in range(63)]
        fixed, start, weights = sum(units[:32]), 32, []
        for nominal in NOMINAL:
            weights.append(32 * sum(units[start:start + int(nominal)]) / fixed)
            start += int(nominal)
        runs.append((100 * math.exp(rng.gauss(0, 0.04)), weights))
    return runs


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(sigma, "BUILD", str(tmp_path))
    return tmp_path


# ----------------------------------------------------------------------------
# Chi-square interval
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("probability, degrees, quantile", [
    (0.025, 29, 16.047), (0.975, 29, 45.722),
    (0.025, 30, 16.791), (0.975, 30, 46.979),
    (0.025, 100, 74.222), (0.975, 100, 129.561),
])
def test_chi2_quantile_against_the_table(probability, degrees, quantile):
    assert sigma.chi2_quantile(probability, degrees) == pytest.approx(quantile, rel=2e-3)


@pytest.mark.parametrize("probability, degrees", [(0.025, 19), (0.0, 29), (1.0, 29), (-0.5, 29)])
def test_chi2_quantile_refuses_what_it_cannot_give(probability, degrees):
    with pytest.raises(ValueError):
        sigma.chi2_quantile(probability, degrees)


def test_interval_known_answer():
    low, high = sigma.sigma_interval(4.0, 29)
    assert low == pytest.approx(4.0 * math.sqrt(29 / 45.722), rel=2e-3)
    assert high == pytest.approx(4.0 * math.sqrt(29 / 16.047), rel=2e-3)


# ----------------------------------------------------------------------------
# Sample sigmas
# ----------------------------------------------------------------------------

def test_reading_sigma_known_answer():
    percent, degrees = sigma.reading_sigma_pct([96.0, 104.0] * 15)
    assert percent == pytest.approx(4.0 * math.sqrt(30 / 29), rel=1e-9)
    assert degrees == 29


@pytest.mark.parametrize("bit, share", [(0, 62 / 63), (4, 16 * 47 / 63)])
def test_unit_sigma_known_answer_for_one_bit(bit, share):
    # One bit 5% off each way in turn: its squares weigh by its units, less their share of the mirror's mean
    low, high = list(NOMINAL), list(NOMINAL)
    low[bit] *= 0.95
    high[bit] *= 1.05
    percent, degrees = sigma.unit_sigma_pct([low, high])
    assert degrees == 5
    assert percent == pytest.approx(100 * math.sqrt(2 * 0.05 ** 2 * share / 5), rel=1e-9)


def test_unit_sigma_known_answer_for_the_fixed_part():
    # The fixed part off moves every weight by the same share
    low, high = [w / 1.05 for w in NOMINAL], [w / 0.95 for w in NOMINAL]
    scale = (1 / 1.05 + 1 / 0.95) / 2
    errors = [(1 / 1.05) / scale - 1, (1 / 0.95) / scale - 1]
    squares = sum(31 * error ** 2 - (31 * error) ** 2 / 63 for error in errors)
    percent, degrees = sigma.unit_sigma_pct([low, high])
    assert percent == pytest.approx(100 * math.sqrt(squares / 5), rel=1e-9)


def test_unit_sigma_ignores_a_bit_off_in_every_sample():
    weights = [weight * (1.003 if bit == 2 else 1.0) for bit, weight in enumerate(NOMINAL)]
    assert sigma.unit_sigma_pct([weights, weights])[0] == pytest.approx(0.0, abs=1e-9)


def test_unit_sigma_recovers_the_drawn_sigma():
    runs = drawn_runs(count=300, unit_sigma=0.02)
    percent, degrees = sigma.unit_sigma_pct([weights for _, weights in runs])
    assert degrees == 5 * 299
    assert percent == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("weights", [
    [], [NOMINAL], [NOMINAL, NOMINAL[:4]], [[0.0] * 5, [0.0] * 5], [NOMINAL, [math.nan] * 5],
])
def test_unit_sigma_refuses_too_little(weights):
    with pytest.raises(ValueError):
        sigma.unit_sigma_pct(weights)


# ----------------------------------------------------------------------------
# Model inside and outside
# ----------------------------------------------------------------------------

def figures(runs):
    return [dict(reading_na=reading, **{f"weight_bit{bit}": w for bit, w in enumerate(weights)})
            for reading, weights in runs]


def test_compare_known_answer():
    runs = [(96.0 if index % 2 else 104.0, [1.05 if index % 2 else 0.95] + NOMINAL[1:])
            for index in range(30)]
    untrimmed, unit = sigma.compare(figures(runs), {"untrimmed_sigma_pct": 4.0, "unit_sigma_pct": 9.0})
    assert untrimmed.sample_pct == pytest.approx(4.0 * math.sqrt(30 / 29), rel=1e-9)
    assert unit.sample_pct == pytest.approx(5 * math.sqrt(30 * 62 / (63 * 145)), rel=1e-6)
    assert (untrimmed.model_pct, unit.model_pct) == (4.0, 9.0)
    assert untrimmed.inside and not unit.inside


@pytest.mark.parametrize("factor, inside", [(0.99, True), (0.7, False), (1.5, False)])
@pytest.mark.parametrize("row", [0, 1])
def test_model_inside_or_outside_either_side(row, factor, inside):
    runs = figures(drawn_runs())
    reference = sigma.compare(runs, {"untrimmed_sigma_pct": 1.0, "unit_sigma_pct": 1.0})
    model = {"untrimmed_sigma_pct": reference[0].sample_pct, "unit_sigma_pct": reference[1].sample_pct}
    name = ("untrimmed_sigma_pct", "unit_sigma_pct")[row]
    model[name] *= factor
    rows = sigma.compare(runs, model)
    assert rows[row].inside is inside
    assert rows[1 - row].inside


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def test_trim_runs_in_sample_order(build):
    runs = drawn_runs(count=3)
    logs = {sample: trim_log(*runs[sample - 1]) for sample in (3, 1, 2)}
    found = sigma.trim_runs(str(write_trim(build, logs)), CORNER, 3)
    assert [run["reading_na"] for run in found] == pytest.approx([run[0] for run in runs])
    assert [run["weight_bit4"] for run in found] == pytest.approx([run[1][4] for run in runs])


def good_logs():
    return {sample: trim_log(*run) for sample, run in enumerate(drawn_runs(count=3), 1)}


@pytest.mark.parametrize("change", [
    lambda logs: logs.pop(2),
    lambda logs: logs.update({2: logs[2].replace("weight_bit3", "weight_bit9")}),
    lambda logs: logs.update({2: logs[2].replace("reading_na = ", "reading_na = x")}),
    lambda logs: logs.update({2: logs[2].replace("reading_na = ", "reading_na = nan #")}),
    lambda logs: logs.update({2: logs[2].replace("reading_na = ", "reading_na = inf\nreading_na = ")}),
    lambda logs: logs.update({2: logs[2] + "weight_bit0 = 1.0\n"}),
    lambda logs: logs.update({2: ""}),
    lambda logs: logs.update({4: logs[1]}),
])
def test_missing_garbled_or_doubled_sample_fails(build, change):
    logs = good_logs()
    change(logs)
    with pytest.raises(SampleError):
        sigma.trim_runs(str(write_trim(build, logs)), CORNER, 3)


def test_sample_without_its_log_fails(build):
    folder = write_trim(build, good_logs())
    os.remove(folder / f"{CORNER}_temp_27.0_vdd_1.8_sample_2" / "command.log")
    with pytest.raises(SampleError):
        sigma.trim_runs(str(folder), CORNER, 3)


def test_sample_run_twice_fails(build):
    folder = write_trim(build, good_logs())
    write_log(folder / f"{CORNER}_temp_70.0_vdd_1.8_sample_2", trim_log(*drawn_runs(count=1)[0]))
    with pytest.raises(SampleError):
        sigma.trim_runs(str(folder), CORNER, 3)


def test_missing_trim_folder_fails(build):
    with pytest.raises(SampleError):
        sigma.trim_runs(str(build / "nowhere"), CORNER, 3)


def test_model_run_known_answer(build):
    figures_ = sigma.model_run(str(write_model(build, 4.3653, 1.6733)), CORNER)
    assert figures_ == {"untrimmed_sigma_pct": 4.3653, "unit_sigma_pct": 1.6733}


def test_model_run_missing_or_garbled_fails(build):
    folder = write_model(build, "4.3653x", 1.6733)
    with pytest.raises(SampleError):
        sigma.model_run(str(folder), CORNER)
    write_log(folder / f"{CORNER}_temp_27.0_vdd_1.8", "unit_sigma_pct = 1.6733\n")
    with pytest.raises(SampleError):
        sigma.model_run(str(folder), CORNER)


def test_model_folder_with_two_runs_fails(build):
    folder = write_model(build, 4.3653, 1.6733)
    write_log(folder / f"{CORNER}_temp_70.0_vdd_1.8", "unit_sigma_pct = 1.6\nuntrimmed_sigma_pct = 4.3\n")
    with pytest.raises(SampleError):
        sigma.model_run(str(folder), CORNER)


# ----------------------------------------------------------------------------
# Table and exit status
# ----------------------------------------------------------------------------

def corner_runs(build, untrimmed_factor=1.0, unit_factor=1.0):
    runs = drawn_runs()
    write_trim(build, {sample: trim_log(*run) for sample, run in enumerate(runs, 1)})
    rows = sigma.compare(figures(runs), {"untrimmed_sigma_pct": 1.0, "unit_sigma_pct": 1.0})
    write_model(build, rows[0].sample_pct * untrimmed_factor, rows[1].sample_pct * unit_factor)


def test_main_passes_inside(build, capsys):
    corner_runs(build)
    assert sigma.main(["--samples", "30", CORNER]) == 0
    out = capsys.readouterr().out
    assert "untrimmed" in out and "trim unit" in out and "OUTSIDE" not in out


@pytest.mark.parametrize("factors", [(1.6, 1.0), (1.0, 0.7)])
def test_main_prints_the_table_then_fails_outside(build, capsys, factors):
    corner_runs(build, *factors)
    assert sigma.main(["--samples", "30", CORNER]) == 1
    captured = capsys.readouterr()
    assert captured.out.count("OUTSIDE") == 1
    assert "outside" in captured.err


def test_main_fails_without_the_model_run(build, capsys):
    runs = drawn_runs()
    write_trim(build, {sample: trim_log(*run) for sample, run in enumerate(runs, 1)})
    assert sigma.main(["--samples", "30", CORNER]) == 1
    assert "error" in capsys.readouterr().err


def test_main_fails_on_a_short_run(build):
    corner_runs(build)
    assert sigma.main(["--samples", "31", CORNER]) == 1
