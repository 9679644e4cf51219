"""Held error against input for the Miller hold and the plain 4 pF hold, from two linearity runs."""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def held_errors(log_path):
    text = open(log_path).read()
    sampled = {int(n): float(v) for n, v in re.findall(r"(?m)^sampled_(\d+) = (\S+)$", text)}
    held = {int(n): float(v) for n, v in re.findall(r"(?m)^held_(\d+) = (\S+)$", text)}
    if not sampled or sorted(sampled) != sorted(held):
        raise SystemExit(f"{log_path}: no complete set of sampled and held values")
    inputs = [sampled[n] for n in sorted(sampled)]
    errors = [1000 * (held[n] - sampled[n]) for n in sorted(sampled)]
    return inputs, errors


def main(miller_log, plain_log, picture, run_name):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5.5))
    for axis, log_path, label in ((top, plain_log, "plain 4 pF hold, schematic"), (bottom, miller_log, "split Miller hold (DENSH), extracted core")):
        inputs, errors = held_errors(log_path)
        axis.plot(inputs, errors, "o-", label=label)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_ylabel("held - input (mV)")
        axis.legend(loc="best")
        axis.grid(True, alpha=0.3)
    bottom.set_xlabel("input (V)")
    top.set_title(f"Held error at tt, {run_name}")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_technique.py MILLER_LOG PLAIN_LOG PICTURE RUN_NAME")
    main(*sys.argv[1:])
