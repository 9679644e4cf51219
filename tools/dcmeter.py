#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass

MODES = ("observe", "test")
LEAST_METER_OHM = 10e9
REFERENCE_INPUT = 0.9
PREFIX = "dcmeter"


class ReadingError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    period: float
    hold: float
    window: float


@dataclass
class Readings:
    meter_ohm: float
    bus_farad: float
    timing: dict
    averages: dict
    held: dict


@dataclass(frozen=True)
class Channel:
    held: float
    rate: float


def number(word, what, line_number):
    try:
        value = float(word)
    except ValueError:
        raise ReadingError(f"line {line_number}: {what} '{word}' is not a number") from None
    if math.isnan(value):
        raise ReadingError(f"line {line_number}: {what} is not a number")
    return value


def input_key(volts):
    return round(volts, 9)


def parse(lines, log=False):
    meter_ohm = None
    bus_farad = None
    timing = {}
    averages = {}
    held = {}

    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if log:
            if not words or words[0] != PREFIX:
                continue
            words = words[1:]
        if not words or words[0].startswith(("#", "*")):
            continue
        kind, fields = words[0], words[1:]

        if kind == "meter_ohm" and len(fields) == 1:
            if meter_ohm is not None:
                raise ReadingError(f"line {line_number}: meter_ohm is given twice")
            meter_ohm = number(fields[0], "meter_ohm", line_number)
        elif kind == "bus_farad" and len(fields) == 1:
            if bus_farad is not None:
                raise ReadingError(f"line {line_number}: bus_farad is given twice")
            bus_farad = number(fields[0], "bus_farad", line_number)
        elif kind == "timing" and len(fields) == 4:
            mode = fields[0]
            if mode not in MODES:
                raise ReadingError(f"line {line_number}: unknown mode '{mode}'")
            if mode in timing:
                raise ReadingError(f"line {line_number}: timing of {mode} mode is given twice")
            period, hold, window = (number(word, f"{mode} timing", line_number) for word in fields[1:])
            if not 0 <= hold <= window < period:
                raise ReadingError(f"line {line_number}: {mode} timing needs 0 <= hold <= window < period")
            timing[mode] = Timing(period, hold, window)
        elif kind in ("reading", "difference") and len(fields) == 3:
            mode = fields[0]
            if mode not in MODES:
                raise ReadingError(f"line {line_number}: unknown mode '{mode}'")
            volts = number(fields[1], "input", line_number)
            average = number(fields[2], f"{mode} {kind}", line_number)
            if kind == "difference":
                average += volts
            key = (mode, input_key(volts))
            if key in averages:
                raise ReadingError(f"line {line_number}: {mode} reading at {volts:g} V is given twice")
            averages[key] = average
        elif kind in ("held", "held_difference") and len(fields) == 5:
            volts = number(fields[0], "input", line_number)
            start_time, start, end_time, end = (number(word, "held output", line_number) for word in fields[1:])
            if kind == "held_difference":
                start += volts
                end += volts
            if not start_time < end_time:
                raise ReadingError(f"line {line_number}: held output times must rise")
            if input_key(volts) in held:
                raise ReadingError(f"line {line_number}: held output at {volts:g} V is given twice")
            held[input_key(volts)] = (start_time, start, end_time, end)
        else:
            raise ReadingError(f"line {line_number}: cannot read '{line.strip()}'")

    if meter_ohm is None:
        raise ReadingError("no meter_ohm line: the meter's input resistance is needed to correct the bus decay")
    if not meter_ohm >= LEAST_METER_OHM:
        raise ReadingError(f"meter input resistance {meter_ohm:g} Ohm is below {LEAST_METER_OHM:g} Ohm")
    if bus_farad is None:
        raise ReadingError("no bus_farad line: the test bus capacitance is needed to correct the bus decay")
    if not 0 < bus_farad < math.inf:
        raise ReadingError(f"test bus capacitance {bus_farad:g} F must be positive")
    for mode in MODES:
        if mode not in timing:
            raise ReadingError(f"no timing line for {mode} mode")

    inputs = {volts for _, volts in averages}
    for volts in sorted(inputs):
        for mode in MODES:
            if (mode, volts) not in averages:
                raise ReadingError(f"no {mode} reading at {volts:g} V")
    if len(inputs) < 2:
        raise ReadingError("readings at two inputs at least are needed for a line")
    return Readings(meter_ohm, bus_farad, timing, averages, held)


def weights(timing, decay):
    """Coefficients of the held value and the droop rate in the period average of the bus."""
    period, hold, window = timing.period, timing.hold, timing.window

    # the bus floats through the meter until the window opens
    if math.isinf(decay):
        floating = window
    else:
        floating = -decay * math.expm1(-window / decay)

    held = (floating + period - window) / period
    rate = (floating * (period - hold) + ((period - hold) ** 2 - (window - hold) ** 2) / 2) / period
    return held, rate


def effective_time(timing):
    return weights(timing, math.inf)[1]


def solve(readings):
    decay = readings.meter_ohm * readings.bus_farad
    observe_held, observe_rate = weights(readings.timing["observe"], decay)
    test_held, test_rate = weights(readings.timing["test"], decay)
    determinant = observe_rate * test_held - test_rate * observe_held
    if abs(determinant) < 1e-3 * max(observe_rate, test_rate):
        raise ReadingError("observe and test timing give the same effective time, so droop cannot be separated")

    channels = {}
    for volts in sorted({volts for _, volts in readings.averages}):
        observe = readings.averages[("observe", volts)]
        test = readings.averages[("test", volts)]
        rate = (test * observe_held - observe * test_held) / determinant
        held = (observe + observe_rate * rate) / observe_held
        channels[volts] = Channel(held, rate)
    return channels


def direct(readings):
    hold = readings.timing["test"].hold
    channels = {}
    for volts in sorted({volts for _, volts in readings.averages}):
        if volts not in readings.held:
            raise ReadingError(f"no held output at {volts:g} V")
        start_time, start, end_time, end = readings.held[volts]
        rate = (start - end) / (end_time - start_time)
        channels[volts] = Channel(start + rate * (start_time - hold), rate)
    return channels


def line(channels):
    inputs = list(channels)
    outputs = [channels[volts].held for volts in inputs]
    count = len(inputs)
    mean_input = sum(inputs) / count
    mean_output = sum(outputs) / count
    spread = sum((volts - mean_input) ** 2 for volts in inputs)
    slope = sum((volts - mean_input) * (output - mean_output) for volts, output in zip(inputs, outputs)) / spread
    return slope, mean_output + slope * (REFERENCE_INPUT - mean_input)


def droop_over_hold(channel, timing):
    return channel.rate * (timing.period - timing.hold)


def figures(channels, timing):
    slope, at_reference = line(channels)
    droops = [droop_over_hold(channel, timing) for channel in channels.values()]
    worst = max(droops, key=abs)
    return {
        "gain_error_pct": abs(slope - 1) * 100,
        "slope_error_pct": (slope - 1) * 100,
        "pedestal_mv": (at_reference - REFERENCE_INPUT) * 1000,
        "droop_mv": abs(worst) * 1000,
        "droop_signed_mv": worst * 1000,
    }


def differences(routine, measured, timing):
    routine_slope, routine_reference = line(routine)
    measured_slope, measured_reference = line(measured)
    droop = max(abs(droop_over_hold(routine[volts], timing) - droop_over_hold(measured[volts], timing)) for volts in routine)
    return {
        "gain_error_delta_pct": abs(routine_slope - measured_slope) * 100,
        "pedestal_delta_mv": abs(routine_reference - measured_reference) * 1000,
        "droop_delta_mv": droop * 1000,
    }


def report(readings, compare=False):
    timing = readings.timing["test"]
    routine = solve(readings)
    lines = [f"effective time observe {effective_time(readings.timing['observe']) * 1e6:.4f} us, "
             f"test {effective_time(timing) * 1e6:.4f} us, meter {readings.meter_ohm:g} Ohm on {readings.bus_farad:g} F"]
    lines += [f"input {volts:.6f} V held {channel.held:.6f} V droop {droop_over_hold(channel, timing) * 1000:.4f} mV"
              for volts, channel in routine.items()]
    lines += [f"{name} = {value:.6g}" for name, value in figures(routine, timing).items()]

    if compare:
        measured = direct(readings)
        lines += [f"direct input {volts:.6f} V held {channel.held:.6f} V droop {droop_over_hold(channel, timing) * 1000:.4f} mV"
                  for volts, channel in measured.items()]
        lines += [f"direct_{name} = {value:.6g}" for name, value in figures(measured, timing).items()]
        lines += [f"{name} = {value:.6g}" for name, value in differences(routine, measured, timing).items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="held value, gain error, pedestal and droop from dc meter readings of the test bus",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="""lines of a readings file (volts, seconds, ohms and farads):
  meter_ohm R                          meter input resistance, at least 10 GOhm
  bus_farad C                          test bus capacitance
  timing MODE PERIOD HOLD WINDOW       observe and test: period, rd closes, tm closes
  reading MODE INPUT AVERAGE           meter average over whole periods
  difference MODE INPUT DIFFERENCE     the same, less the input
  held INPUT TIME OUTPUT TIME OUTPUT   held output at two times of a test period (--direct)
  held_difference INPUT TIME DIFFERENCE TIME DIFFERENCE""")
    parser.add_argument("readings", help="readings file, or a simulation log with --log")
    parser.add_argument("--log", action="store_true", help=f"read only the lines that start with '{PREFIX}'")
    parser.add_argument("--direct", action="store_true", help="compare with the held output taken from the waveform")
    options = parser.parse_args(argv)

    try:
        with open(options.readings) as stream:
            readings = parse(stream, log=options.log)
        for text in report(readings, compare=options.direct):
            print(text)
    except OSError as error:
        print(f"error: cannot read {options.readings}: {error.strerror}", file=sys.stderr)
        return 1
    except ReadingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
