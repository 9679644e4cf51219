import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import dcmeter  # noqa: E402

# sequencer timing: period, rd closes, tm closes; tm opens with rd at the period end
TIMING = {"observe": (1e-6, 500e-9, 750e-9), "test": (32.5e-6, 500e-9, 750e-9)}
HOLD = 32e-6
METER_OHM = 10e9
BUS_FARAD = 10e-12
STEP = 2.5e-9
VREF = 0.9


def held_output(volts, gain, offset, rate, timing, time):
    """Buffer output over one period: the reset level in track, then a settling edge and a linear droop."""
    period, hold, window = timing
    settled = gain * volts + offset
    if time < hold:
        return VREF + offset
    edge = (VREF - settled) * math.exp(-(time - hold) / 10e-9)
    return settled + edge - rate * (time - hold)


def meter_average(volts, gain, offset, rate, timing, meter_ohm=METER_OHM, bus_farad=BUS_FARAD, periods=3):
    """Average of the test bus over the last of several periods of one input, by the trapezoid rule."""
    period, hold, window = timing
    steps = round(period / STEP)
    decay = math.exp(-STEP / (meter_ohm * bus_farad))
    bus = 0.0
    area = 0.0
    for _ in range(periods):
        area = 0.0
        for index in range(steps):
            start = index * STEP
            if start < window:
                following = bus * decay
            else:
                bus = held_output(volts, gain, offset, rate, timing, start)
                following = held_output(volts, gain, offset, rate, timing, start + STEP)
            area += (bus + following) / 2 * STEP
            bus = following
    return area / period


def readings_text(cases, meter_ohm=METER_OHM, bus_farad=BUS_FARAD, order=("observe", "test"), held=False):
    lines = [f"meter_ohm {meter_ohm:.6g}", f"bus_farad {bus_farad:.6g}"]
    lines += [f"timing {mode} {' '.join(f'{value:.6g}' for value in TIMING[mode])}" for mode in order]
    for volts, gain, offset, rate in cases:
        for mode in order:
            average = meter_average(volts, gain, offset, rate, TIMING[mode], meter_ohm, bus_farad)
            lines.append(f"reading {mode} {volts} {average:.12g}")
        if held:
            start = held_output(volts, gain, offset, rate, TIMING["test"], 1e-6)
            end = held_output(volts, gain, offset, rate, TIMING["test"], 32.49e-6)
            lines.append(f"held {volts} 1e-6 {start:.12g} 32.49e-6 {end:.12g}")
    return "\n".join(lines) + "\n"


def run(text, tmp_path, *options):
    path = tmp_path / "readings.txt"
    path.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "tools" / "dcmeter.py"), *options, str(path)],
                          capture_output=True, text=True, timeout=60)


def printed(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^([a-z_]+) = (\S+)$", output)}


# gain 0.996 and 2 mV of offset: slope error -0.4 %, pedestal 2 mV - 3.6 mV = -1.6 mV
CASES_FALLING = [(0.3, 0.996, 2e-3, 10.0), (0.9, 0.996, 2e-3, 20.0), (1.5, 0.996, 2e-3, 40.0)]


def test_effective_time_from_timing():
    observe = dcmeter.effective_time(dcmeter.Timing(*TIMING["observe"]))
    test = dcmeter.effective_time(dcmeter.Timing(*TIMING["test"]))
    assert observe == pytest.approx(0.46875e-6, rel=1e-9)
    assert test == pytest.approx(16.4913e-6, rel=1e-5)


def test_known_answer(tmp_path):
    done = run(readings_text(CASES_FALLING), tmp_path)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["gain_error_pct"] == pytest.approx(0.4, abs=2e-4)
    assert found["slope_error_pct"] == pytest.approx(-0.4, abs=2e-4)
    assert found["pedestal_mv"] == pytest.approx(-1.6, abs=2e-3)
    assert found["droop_mv"] == pytest.approx(40.0 * HOLD * 1000, abs=1e-3)
    assert found["droop_signed_mv"] == pytest.approx(1.28, abs=1e-3)


def test_held_value_and_rate_per_input():
    readings = dcmeter.parse(readings_text(CASES_FALLING).splitlines())
    channels = dcmeter.solve(readings)
    for volts, gain, offset, rate in CASES_FALLING:
        assert channels[volts].held == pytest.approx(gain * volts + offset, abs=1e-6)
        assert channels[volts].rate == pytest.approx(rate, abs=0.03)


def test_rising_output_gives_negative_droop(tmp_path):
    cases = [(0.3, 1.003, -1e-3, -25.0), (1.5, 1.003, -1e-3, -5.0)]
    found = printed(run(readings_text(cases), tmp_path).stdout)
    assert found["droop_signed_mv"] == pytest.approx(-0.8, abs=1e-3)
    assert found["droop_mv"] == pytest.approx(0.8, abs=1e-3)
    assert found["slope_error_pct"] == pytest.approx(0.3, abs=2e-4)
    assert found["pedestal_mv"] == pytest.approx(1.7, abs=2e-3)


@pytest.mark.parametrize("rates, worst", [((40.0, 10.0), 1.28), ((10.0, 40.0), 1.28), ((-40.0, 10.0), -1.28), ((10.0, -40.0), -1.28)])
def test_worst_droop_in_either_order(tmp_path, rates, worst):
    cases = [(0.3, 1.0, 0.0, rates[0]), (1.5, 1.0, 0.0, rates[1])]
    found = printed(run(readings_text(cases), tmp_path).stdout)
    assert found["droop_signed_mv"] == pytest.approx(worst, abs=1e-3)
    assert found["droop_mv"] == pytest.approx(abs(worst), abs=1e-3)


def test_order_of_lines_does_not_matter(tmp_path):
    forward = printed(run(readings_text(CASES_FALLING), tmp_path).stdout)
    backward = printed(run(readings_text(CASES_FALLING, order=("test", "observe")), tmp_path).stdout)
    assert backward == pytest.approx(forward, abs=1e-6)


def test_swapped_modes_read_wrong(tmp_path):
    text = readings_text(CASES_FALLING)
    swapped = re.sub(r"reading (observe|test)", lambda match: "reading " + ("test" if match[1] == "observe" else "observe"), text)
    found = printed(run(swapped, tmp_path).stdout)
    assert found["droop_signed_mv"] < 0


def test_meter_load_is_corrected():
    # the bus floats for 750 ns of each period, so 10 GOhm costs about 8 uV of droop at 1.5 V
    readings = dcmeter.parse(readings_text([(0.3, 1.0, 0.0, 0.0), (1.5, 1.0, 0.0, 0.0)]).splitlines())
    corrected = dcmeter.solve(readings)[1.5]
    assert corrected.rate * HOLD == pytest.approx(0.0, abs=0.5e-6)
    assert corrected.held == pytest.approx(1.5, abs=0.2e-6)
    readings.meter_ohm = math.inf
    ignored = dcmeter.solve(readings)[1.5]
    assert ignored.rate * HOLD < -5e-6


def test_ideal_meter_is_accepted(tmp_path):
    done = run(readings_text(CASES_FALLING, meter_ohm=math.inf), tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["droop_mv"] == pytest.approx(1.28, abs=1e-3)


def test_direct_comparison(tmp_path):
    done = run(readings_text(CASES_FALLING, held=True), tmp_path, "--direct")
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["direct_slope_error_pct"] == pytest.approx(-0.4, abs=1e-6)
    assert found["direct_pedestal_mv"] == pytest.approx(-1.6, abs=1e-6)
    assert found["direct_droop_signed_mv"] == pytest.approx(1.28, abs=1e-6)
    assert found["gain_error_delta_pct"] < 2e-4
    assert found["droop_delta_mv"] < 1e-3
    assert found["pedestal_delta_mv"] < 2e-3


@pytest.mark.parametrize("low, high", [(1e-3, 0.2e-3), (0.2e-3, 1e-3)])
def test_worst_droop_difference_in_either_order(low, high):
    timing = dcmeter.Timing(*TIMING["test"])
    routine = {0.3: dcmeter.Channel(0.3, 10.0), 1.5: dcmeter.Channel(1.5, 40.0)}
    measured = {0.3: dcmeter.Channel(0.3, 10.0 + low / HOLD), 1.5: dcmeter.Channel(1.5, 40.0 + high / HOLD)}
    found = dcmeter.differences(routine, measured, timing)
    assert found["droop_delta_mv"] == pytest.approx(1.0, abs=1e-9)
    assert found["gain_error_delta_pct"] == pytest.approx(0.0, abs=1e-9)


def test_direct_difference_of_slope_and_pedestal():
    timing = dcmeter.Timing(*TIMING["test"])
    routine = {0.3: dcmeter.Channel(0.301, 0.0), 1.5: dcmeter.Channel(1.5, 0.0)}
    measured = {0.3: dcmeter.Channel(0.3, 0.0), 1.5: dcmeter.Channel(1.5, 0.0)}
    found = dcmeter.differences(routine, measured, timing)
    assert found["gain_error_delta_pct"] == pytest.approx(1e-3 / 1.2 * 100, rel=1e-9)
    assert found["pedestal_delta_mv"] == pytest.approx(0.5, rel=1e-9)


def test_differences_read_as_readings(tmp_path):
    text = readings_text(CASES_FALLING, held=True)
    relative = []
    for line in text.splitlines():
        words = line.split()
        if words[0] == "reading":
            volts = float(words[2])
            line = f"difference {words[1]} {volts} {float(words[3]) - volts:.9g}"
        elif words[0] == "held":
            volts = float(words[1])
            line = f"held_difference {volts} {words[2]} {float(words[3]) - volts:.9g} {words[4]} {float(words[5]) - volts:.9g}"
        relative.append(line)
    absolute = printed(run(text, tmp_path, "--direct").stdout)
    assert printed(run("\n".join(relative) + "\n", tmp_path, "--direct").stdout) == pytest.approx(absolute, abs=1e-6)


def test_simulation_log(tmp_path):
    text = readings_text(CASES_FALLING, held=True)
    chatter = ["Circuit: densh dc meter readings", "observe_low = 2.991e-01 from= 2.0e-06 to= 3.0e-06", "reading the netlist"]
    log = "\n".join(chatter + [f"dcmeter {line}" for line in text.splitlines()]) + "\n"
    done = run(log, tmp_path, "--log", "--direct")
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["droop_delta_mv"] < 1e-3


@pytest.mark.parametrize("case, message", [
    ("dcmeter_garbled.txt", "not a number"),
    ("dcmeter_missing_mode.txt", "no test reading at 1.5 V"),
    ("dcmeter_low_meter.txt", "below 1e+10 Ohm"),
    ("dcmeter_no_meter.txt", "no meter_ohm line"),
    ("dcmeter_one_input.txt", "two inputs"),
    ("dcmeter_twice.txt", "given twice"),
    ("dcmeter_no_timing.txt", "no timing line for test mode"),
    ("dcmeter_unknown_line.txt", "cannot read"),
])
def test_bad_readings_fail(case, message):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "dcmeter.py"), str(CASES / case)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("case, message", [
    ("dcmeter_failed_measure.log", "cannot read"),
    ("dcmeter_missing_held.log", "no held output at 1.5 V"),
])
def test_bad_simulation_log_fails(case, message):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "dcmeter.py"), "--log", "--direct", str(CASES / case)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "dcmeter.py"), str(tmp_path / "absent.txt")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


# the bench's measure file on a stand-in test bus, read back through the routine
BENCH_CASES = {
    "dcmeter_known": {"slope_error_pct": -0.5, "pedestal_mv": -1.0, "droop_signed_mv": 1.92,
                      "direct_slope_error_pct": -0.5, "direct_pedestal_mv": -1.0, "direct_droop_signed_mv": 1.92},
    "dcmeter_swapped": {"slope_error_pct": 0.166667, "pedestal_mv": 0.5, "droop_signed_mv": -1.92,
                        "direct_slope_error_pct": 0.166667, "direct_pedestal_mv": 0.5, "direct_droop_signed_mv": -1.92},
}


def bench_run(case, tmp_path):
    simulated = subprocess.run(["ngspice", "-b", f"{case}.cir"], cwd=CASES, capture_output=True, text=True, timeout=120)
    log = tmp_path / f"{case}.log"
    log.write_text(simulated.stdout)
    return subprocess.run([sys.executable, str(ROOT / "tools" / "dcmeter.py"), "--log", "--direct", str(log)],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("case", sorted(BENCH_CASES))
def test_bench_measures(case, tmp_path):
    done = bench_run(case, tmp_path)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    for name, value in BENCH_CASES[case].items():
        assert found[name] == pytest.approx(value, abs=1e-4), name
    for name in ("gain_error_delta_pct", "pedestal_delta_mv", "droop_delta_mv"):
        assert found[name] < 1e-4, name


def test_bench_without_held_output_fails(tmp_path):
    done = bench_run("dcmeter_missing", tmp_path)
    assert done.returncode != 0
    assert "held_difference failed" in done.stderr
