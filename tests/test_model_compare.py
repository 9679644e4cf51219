import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from model_bench import run_model  # noqa: E402
from model_compare import CompareError, compare, read_samples  # noqa: E402
from model_parameters import hold_parameters, read_printed  # noqa: E402

CASES = ROOT / "tests/cases"


def row_limit(name):
    config = tomllib.loads((ROOT / "signoff/densh.toml").read_text())
    return next(row["max"] for row in config["spec"] if row["name"] == name)


def case(name, column="out"):
    return read_samples(CASES / name, column)


def test_known_answer():
    figures = compare(case("model_known_model.txt"), case("model_known_extracted.txt"))
    assert figures["gain_error_model_pct"] == pytest.approx(0.01, abs=1e-6)
    assert figures["gain_error_extracted_pct"] == pytest.approx(-0.02, abs=1e-6)
    assert figures["gain_error_delta_pct"] == pytest.approx(0.03, abs=1e-6)
    assert figures["held_error_difference_uv"] == pytest.approx(180, abs=1e-3)
    assert figures["pedestal_model_uv"] == pytest.approx(10, abs=1e-3)
    assert figures["pedestal_extracted_uv"] == pytest.approx(30, abs=1e-3)
    assert figures["pedestal_difference_uv"] == pytest.approx(-20, abs=1e-3)


@pytest.mark.parametrize("name, signed, level", [
    ("model_worst_last.txt", -45, 1.5),
    ("model_worst_first.txt", 45, 0.3),
])
def test_worst_input_either_end(name, signed, level):
    figures = compare(case(name), case("model_flat_extracted.txt"))
    assert figures["held_error_difference_uv"] == pytest.approx(45, abs=1e-3)
    assert figures["held_error_difference_signed_uv"] == pytest.approx(signed, abs=1e-3)
    assert figures["held_error_difference_at_v"] == level


@pytest.mark.parametrize("name", ["model_garbled.txt", "model_short_line.txt", "model_absent.txt"])
def test_bad_input_fails(name):
    with pytest.raises(CompareError):
        case(name)


def test_command_fails_on_missing_input():
    result = subprocess.run([sys.executable, str(ROOT / "tools/model_compare.py"),
                             str(CASES / "model_absent.txt"), str(CASES / "model_flat_extracted.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_parameter_fails():
    text = (CASES / "model_tt_parameters.txt").read_text().replace("gain_extracted", "gain")
    with pytest.raises(CompareError):
        read_printed(text)


@pytest.fixture(scope="module")
def tt_case(tmp_path_factory):
    parameters = read_printed((CASES / "model_tt_parameters.txt").read_text())
    return parameters, case("model_tt_extracted.txt"), tmp_path_factory.mktemp("model")


@pytest.mark.parametrize("change, passes", [
    ({}, True),
    ({"Gain": 0.5}, False),
    ({"Gain": 2.0}, False),
    ({"Cbus": -1.0}, False),
    ({"Cbus": 0.0}, False),
])
def test_row_catches_a_wrong_model(tt_case, change, passes):
    parameters, extracted, folder = tt_case
    changed = {key: value * change.get(key, 1.0) for key, value in parameters.items()}
    model = read_samples(run_model(folder, changed, 0.9))
    figures = compare(model, extracted)
    assert (figures["held_error_difference_uv"] <= row_limit("model_held_error")) == passes
    # the locked row alone passes every one of these
    assert figures["gain_error_delta_pct"] <= 0.1


def hold_states(gain, csh1, csh2, cinput, cbus, charge, leakage_rate):
    """Hold states of an ideal core after steps of +charge, -2 charge and +charge."""
    input_side = csh1 + cinput

    def settled(total):
        delta_x = total / ((csh1 + csh2 + cbus) + (gain * csh2 - csh1) * csh1 / input_side)
        delta_y = csh1 * delta_x / input_side
        return delta_x, delta_y, -gain * delta_y

    states = {"track": (1.43e-6, 0.9, 2.1, 2.1)}
    for name, time, total in [("rest", 1.99e-6, 0.0), ("plus", 2.59e-6, charge),
                              ("minus", 3.29e-6, -charge), ("again", 3.89e-6, 0.0)]:
        delta_x, delta_y, delta_z = settled(total)
        drift = leakage_rate * (time - 1.99e-6)
        states[name] = (time, 0.9 + 50e-6 + delta_x + drift, 2.1 + delta_y, 2.1 + delta_z)
    return states


def test_hold_parameters_known_answer():
    states = hold_states(4000, 1e-12, 3e-12, 1.5e-12, 1.05e-12, 0.63e-12, -2.0)
    parameters = hold_parameters(states, 0.63e-12, 1.05e-12, 0.9, 1437.5e-9, 1468.75e-9)
    assert parameters["Gain"] == pytest.approx(4000, rel=1e-6)
    assert parameters["Csh2"] == pytest.approx(3e-12, rel=1e-6)
    assert parameters["Csh1"] == pytest.approx(1e-12, rel=1e-6)
    assert parameters["Cinput"] == pytest.approx(1.5e-12, rel=1e-6)
    # x falls 2 V/s while y stays, which takes 2 pA into y through Csh1
    assert parameters["Leakage"] == pytest.approx(2e-12, rel=1e-6)


def test_hold_parameters_swapped_steps_fail():
    states = hold_states(4000, 1e-12, 3e-12, 1.5e-12, 1.05e-12, 0.63e-12, 0.0)
    states["plus"], states["minus"] = (states["plus"][0], *states["minus"][1:]), (states["minus"][0], *states["plus"][1:])
    with pytest.raises(CompareError):
        hold_parameters(states, 0.63e-12, 1.05e-12, 0.9, 1437.5e-9, 1468.75e-9)
