import math

from model_compare import CompareError, fit_line

# the array holds 4 units of Csh1 and 12 of Csh2
CSH1_SHARE = 4 / 12


def check_finite(**values):
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise CompareError(f"{name} is missing or not finite")


def hold_parameters(states, step_charge, cbus, vin, az_open, smp_open):
    """Gain, Csh1, Csh2, Cinput, ChargeX, ChargeY and Leakage from the held core.

    states maps track, rest, plus, minus and again to (time, x, y, z): track is taken with az
    closed (y at the trip point), rest in hold at vin = vref, plus after a charge step of
    +step_charge into the bus, minus after -2 step_charge, again after +step_charge.
    """
    for name in ("track", "rest", "plus", "minus", "again"):
        if name not in states or len(states[name]) != 4:
            raise CompareError(f"hold state {name} is missing")
        check_finite(**{f"{name}_{index}": value for index, value in enumerate(states[name])})
    check_finite(step_charge=step_charge, cbus=cbus, vin=vin)

    # leakage drifts every node linearly; rest and again are the same state
    time_rest, *rest = states["rest"]
    time_again, *again = states["again"]
    if time_again <= time_rest:
        raise CompareError("hold states out of order")
    rate = [(late - early) / (time_again - time_rest) for early, late in zip(rest, again)]

    def corrected(name):
        time, *values = states[name]
        return [value - slope * (time - time_rest) for value, slope in zip(values, rate)]

    plus_x, plus_y, plus_z = corrected("plus")
    minus_x, minus_y, minus_z = corrected("minus")
    delta_x = plus_x - minus_x
    delta_y = plus_y - minus_y
    delta_z = plus_z - minus_z
    if delta_y == 0 or delta_z >= 0:
        raise CompareError("the charge steps did not move the amplifier as an inverting gain")

    gain = -delta_z / delta_y

    # charge balance at x: the steps move 2 step_charge through Csh2, Csh1 and the bus
    csh2 = (2 * step_charge - cbus * delta_x) / ((delta_x - delta_z) + CSH1_SHARE * (delta_x - delta_y))
    csh1 = CSH1_SHARE * csh2

    # charge balance at y: Cinput is the whole capacitance that y sees beside Csh1 with the
    # amplifier at gain, so a capacitance from y to z counts (1 + gain) times
    input_side = csh1 * delta_x / delta_y
    cinput = input_side - csh1

    trip = states["track"][2]
    x_rest, y_rest, _ = rest
    held = x_rest - vin
    y_offset = y_rest - trip
    leakage = input_side * rate[1] - csh1 * rate[0]
    charge_y = input_side * y_offset - csh1 * held - leakage * (time_rest - az_open)
    y_at_smp = (charge_y + leakage * (smp_open - az_open)) / input_side
    charge_x = (csh1 + csh2 + cbus) * held + (gain * csh2 - csh1) * y_offset + csh1 * y_at_smp

    parameters = {
        "Gain": gain,
        "Csh1": csh1,
        "Csh2": csh2,
        "Cinput": cinput,
        "ChargeX": charge_x,
        "ChargeY": charge_y,
        "Leakage": leakage,
    }
    check_finite(**parameters)
    if gain <= 0 or csh2 <= 0 or cinput <= -csh1:
        raise CompareError(f"hold parameters out of range: {parameters}")
    return parameters


def bus_capacitance(levels, charges):
    """Least-squares slope of the charge that the bus takes against its voltage."""
    if len(levels) != len(charges) or len(levels) < 3:
        raise CompareError("bus charge needs at least 3 levels")
    check_finite(**{f"charge_{index}": charge for index, charge in enumerate(charges)})
    slope, _ = fit_line(list(zip(levels, charges)))
    if slope <= 0:
        raise CompareError(f"bus capacitance {slope} F is not positive")
    return slope


def buffer_line(levels, outputs):
    """Gain and offset of the buffer's least-squares line, out = gain bus + offset."""
    if len(levels) != len(outputs) or len(levels) < 3:
        raise CompareError("buffer line needs at least 3 levels")
    check_finite(**{f"out_{index}": value for index, value in enumerate(outputs)})
    return fit_line(list(zip(levels, outputs)))


# model parameter, printed figure and its scale; the name says where each comes from
PRINTED = [
    ("Gain", "gain_extracted", 1.0),
    ("Csh1", "csh1_extracted_pf", 1e-12),
    ("Csh2", "csh2_extracted_pf", 1e-12),
    ("Cinput", "cinput_extracted_ff", 1e-15),
    ("Cbus", "cbus_extracted_pf", 1e-12),
    ("ChargeX", "charge_x_extracted_fc", 1e-15),
    ("ChargeY", "charge_y_extracted_fc", 1e-15),
    ("Leakage", "leakage_extracted_pa", 1e-12),
    ("BufferGain", "buffer_gain_schematic", 1.0),
    ("BufferOffset", "buffer_offset_schematic_uv", 1e-6),
]


def printed_lines(parameters):
    return [f"{figure} = {parameters[name] / scale:.9g}" for name, figure, scale in PRINTED]


def read_printed(text):
    """Model parameters from the figures that the model bench printed."""
    figures = {}
    for line in text.splitlines():
        fields = line.split(" = ")
        if len(fields) == 2:
            figures[fields[0].strip()] = fields[1].strip()
    parameters = {}
    for name, figure, scale in PRINTED:
        if figure not in figures:
            raise CompareError(f"{figure} is missing")
        try:
            parameters[name] = float(figures[figure]) * scale
        except ValueError as error:
            raise CompareError(f"{figure}: {error}") from error
        check_finite(**{figure: parameters[name]})
    return parameters
