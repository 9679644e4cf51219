import math
import sys

REFERENCE_INPUT = 0.9


class CompareError(ValueError):
    pass


def read_samples(path, column="out"):
    """Pairs of (input, held value) from lines 'sample INPUT BUS OUT', in volts."""
    index = {"bus": 2, "out": 3}[column]
    samples = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise CompareError(f"{path}: {error}") from error
    for number, line in enumerate(lines, 1):
        if not line.startswith("sample"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise CompareError(f"{path}:{number}: expected 'sample INPUT BUS OUT'")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise CompareError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise CompareError(f"{path}:{number}: value not finite")
        samples.append((values[0], values[index - 1]))
    if len(samples) < 3:
        raise CompareError(f"{path}: {len(samples)} samples, at least 3 needed")
    return samples


def fit_line(samples):
    count = len(samples)
    sum_x = sum(x for x, _ in samples)
    sum_y = sum(y for _, y in samples)
    sum_xx = sum(x * x for x, _ in samples)
    sum_xy = sum(x * y for x, y in samples)
    spread = count * sum_xx - sum_x * sum_x
    if spread <= 0:
        raise CompareError("inputs do not span a range")
    slope = (count * sum_xy - sum_x * sum_y) / spread
    intercept = (sum_y - slope * sum_x) / count
    return slope, intercept


def error_at(samples, level):
    for x, y in samples:
        if abs(x - level) < 1e-6:
            return y - x
    raise CompareError(f"no sample at {level} V")


def compare(model, extracted):
    """Figures of the model against the extracted channel, both as lists of (input, held)."""
    if len(model) != len(extracted):
        raise CompareError(f"{len(model)} model samples against {len(extracted)} extracted ones")
    for (model_input, _), (extracted_input, _) in zip(model, extracted):
        if abs(model_input - extracted_input) > 1e-3:
            raise CompareError(f"inputs differ: {model_input} V and {extracted_input} V")

    model_slope, model_intercept = fit_line(model)
    extracted_slope, extracted_intercept = fit_line(extracted)
    gain_error_model = (model_slope - 1) * 100
    gain_error_extracted = (extracted_slope - 1) * 100

    # held errors with the common offset at the middle input removed, so that only the
    # input-dependent part, which the Cp term and the gain decide, is compared
    model_reference = error_at(model, REFERENCE_INPUT)
    extracted_reference = error_at(extracted, REFERENCE_INPUT)
    worst = 0.0
    worst_input = None
    for (level, model_held), (_, extracted_held) in zip(model, extracted):
        difference = (model_held - level - model_reference) - (extracted_held - level - extracted_reference)
        if worst_input is None or abs(difference) > abs(worst):
            worst = difference
            worst_input = level

    model_pedestal = model_intercept + model_slope * REFERENCE_INPUT - REFERENCE_INPUT
    extracted_pedestal = extracted_intercept + extracted_slope * REFERENCE_INPUT - REFERENCE_INPUT
    return {
        "gain_error_model_pct": gain_error_model,
        "gain_error_extracted_pct": gain_error_extracted,
        "gain_error_delta_pct": abs(gain_error_model - gain_error_extracted),
        "held_error_difference_uv": abs(worst) * 1e6,
        "held_error_difference_signed_uv": worst * 1e6,
        "held_error_difference_at_v": worst_input,
        "pedestal_model_uv": model_pedestal * 1e6,
        "pedestal_extracted_uv": extracted_pedestal * 1e6,
        "pedestal_difference_uv": (model_pedestal - extracted_pedestal) * 1e6,
    }


def main(arguments):
    if len(arguments) != 2:
        print("usage: model_compare.py MODEL_SAMPLES EXTRACTED_SAMPLES", file=sys.stderr)
        return 2
    try:
        figures = compare(read_samples(arguments[0]), read_samples(arguments[1]))
    except CompareError as error:
        print(f"model comparison failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
