import math
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"

EXPECTED = {
    "channel_known": {"worst_error_mv": 5.0},
    "channel_swapped": {"worst_error_mv": 5.0},
    "linearity_known": {"gain_error_pct": 0.4, "inl_mv": 0.342857, "pedestal_mv": 3.05714},
    "mismatch_pass": {"pass": 1.0, "gain_error_pct": 0.2, "pedestal_mv": 6.0},
    "mismatch_fail": {"pass": 0.0, "gain_error_pct": 0.6},
    "settling_known": {"error_mv": 0.7, "error_up_mv": 0.3, "error_down_mv": 0.7},
    "settling_swapped": {"error_mv": 0.7, "error_up_mv": 0.7, "error_down_mv": 0.3},
    "droop_known": {"droop_mv": 3.0, "droop_low_mv": 1.0, "droop_high_mv": 3.0},
    "droop_swapped": {"droop_mv": 3.0, "droop_low_mv": 3.0, "droop_high_mv": 1.0},
    "power_known": {"power_mw": 0.45},
    "nonoverlap_known": {"nonoverlap_ns": 12.0},
    "nonoverlap_swapped": {"nonoverlap_ns": 12.0},
    "startup_known": {"wrong_gates": 0.0, "first_error_mv": 3.0},
    "startup_wrong": {"wrong_gates": 2.0, "first_error_mv": 3.0},
    "modes_known": {"mode_change_error_mv": 0.1, "mode_change_absolute_mv": 0.35, "observe_error_mv": 0.4,
                    "observe_absolute_mv": 0.65, "ready_wrong": 0.0, "hold_skew_ns": 1.5},
    "modes_swapped": {"mode_change_error_mv": 0.1, "mode_change_absolute_mv": 0.35, "observe_error_mv": 0.4,
                      "observe_absolute_mv": 0.65, "ready_wrong": 1.0, "hold_skew_ns": 1.5},
    "hold_loop_known": {"pm_deg": 51.90, "pm_rd_closed_deg": 51.90, "pm_rd_open_deg": 72.44, "ugf_rd_closed_mhz": 7.862},
    "hold_loop_swapped": {"pm_deg": 51.90, "pm_rd_closed_deg": 72.44, "pm_rd_open_deg": 51.90, "ugf_rd_open_mhz": 7.862},
    "buffer_ac_known": {"pm_load_deg": 51.90, "pm_bus_deg": 51.90, "ugf_load_mhz": 7.862, "gain_db": 60.0, "cmrr_db": 100.0, "buf_ua": 100.0},
    "buffer_ac_swapped": {"pm_load_deg": 51.90, "pm_bus_deg": 51.90, "ugf_load_mhz": 7.862, "cmrr_db": 100.0},
    "amp_dc_known": {"trip_v": 2.0, "gain_min_db": 68.2271, "gain_wide_min_db": 65.2445, "gain_window_lo_v": 1.40022,
                     "gain_window_hi_v": 2.45983, "amp_ua": 50.0, "bias_ua": 10.0, "ci_ff": 20.0, "rdiode_ohm": 2000.0,
                     "source_ua": 200.0, "sink_ua": 300.0, "trip_supply_mv_per_v": 30.0},
    "amp_dc_swapped": {"trip_v": 2.0, "gain_min_db": 68.2271, "gain_wide_min_db": 65.2445, "gain_window_lo_v": 1.54017,
                       "gain_window_hi_v": 2.59978, "rdiode_ohm": 2000.0, "source_ua": 300.0, "sink_ua": 200.0,
                       "trip_supply_mv_per_v": 15.0},
    "amp_dc_step_missing": {"trip_v": 2.0, "gain_min_db": 68.2271, "amp_ua": 50.0},
    "amp_dc_unsettled": {"trip_v": 2.0, "amp_ua": 50.0, "ci_ff": 20.0, "rdiode_ohm": 2000.0, "trip_supply_mv_per_v": 30.0},
    "noise_known": {"sampled_noise_uv": 78.838, "at_out_noise_uv": 71.515, "hold_noise_uv": 55.253, "buffer_noise_uv": 45.404,
                    "rppd_ktc_ratio": 0.70712, "rhigh_ktc_ratio": 1.41414, "held_noise_uv": 106.442},
    "supply_step_known": {"step_error_mv": 0.45, "step_core_mv": 0.6, "step_buffer_mv": 0.2,
                          "out_change_mv_high": -0.3, "buffer_change_mv_low": -0.15, "xy_change_mv_high": -1.0, "y_change_mv_low": 3.0, "xy_change_mv_low": 0.6},
    "supply_step_swapped": {"step_error_mv": 0.45, "step_core_mv": 0.6, "step_buffer_mv": 0.2,
                            "out_change_mv_low": -0.3, "buffer_change_mv_high": -0.15, "xy_change_mv_low": -1.0, "y_change_mv_high": 3.0, "xy_change_mv_high": 0.6},
}

# kT/C integrated to a finite bandwidth, so the noise case is held to 0.2 %
TOLERANCE = {"noise_known": 2e-3}

MISSING = {
    "channel_missing": ["worst_error_mv"],
    "linearity_missing": ["gain_error_pct", "inl_mv", "pedestal_mv"],
    "droop_missing": ["droop_mv"],
    "nonoverlap_missing": ["nonoverlap_ns"],
    "startup_missing": ["first_error_mv"],
    "noise_missing": ["hold_noise_uv", "held_noise_uv"],
    "noise_below_buffer": ["hold_noise_uv", "held_noise_uv"],
    "hold_loop_missing": ["pm_deg"],
    "buffer_ac_missing": ["pm_load_deg", "pm_bus_deg"],
    "amp_dc_missing": ["gain_min_db", "gain_wide_min_db", "rdiode_ohm", "trip_v", "trip_supply_mv_per_v"],
    "amp_dc_step_missing": ["trip_supply_mv_per_v"],
    "amp_dc_unsettled": ["gain_min_db", "gain_wide_min_db", "gain_window_lo_v", "gain_window_hi_v"],
    "modes_missing": ["mode_change_error_mv", "mode_change_absolute_mv", "observe_error_mv", "observe_absolute_mv",
                      "ready_wrong", "hold_skew_ns"],
    "modes_missing_normal": ["mode_change_error_mv", "mode_change_absolute_mv", "observe_error_mv", "observe_absolute_mv"],
    "supply_step_missing": ["step_error_mv", "step_core_mv", "step_buffer_mv"],
}


def figures(case):
    done = subprocess.run(["ngspice", "-b", f"{case}.cir"], cwd=CASES, capture_output=True, text=True, timeout=120)
    found = {}
    for name, value in re.findall(r"(?m)^([a-z_]+) = (\S+)\s*$", done.stdout):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = math.nan
    return found


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_known_answer(case):
    found = figures(case)
    for name, value in EXPECTED[case].items():
        assert name in found, f"{case} printed no {name}"
        assert found[name] == pytest.approx(value, rel=TOLERANCE.get(case, 1e-3), abs=1e-4), f"{case}: {name}"


@pytest.mark.parametrize("case", sorted(MISSING))
def test_missing_input_fails(case):
    found = figures(case)
    for name in MISSING[case]:
        assert math.isnan(found.get(name, math.nan)), f"{case} printed a number for {name}"


def test_absent_gate_counts_as_wrong():
    assert figures("startup_gate_missing")["wrong_gates"] >= 1


def test_every_case_is_used():
    assert {path.stem for path in CASES.glob("*.cir")} == set(EXPECTED) | set(MISSING) | {"startup_gate_missing", "dcmeter_known", "dcmeter_swapped", "dcmeter_missing"}
