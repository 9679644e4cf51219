import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot"]
SETTLING_LIMIT_MV = 0.5
MISMATCH_GAIN_PCT = 0.5
MISMATCH_PEDESTAL_MV = 20.0


def columns(path):
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data")
    return list(zip(*rows))


def figure_in(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log.read_text())
    if not found:
        raise ValueError(f"{log}: no {name}")
    return float(found[-1])


def value_at(times, values, at):
    return min(zip(times, values), key=lambda pair: abs(pair[0] - at))[1]


def settling(run, out, label):
    runs = [corner for corner in CORNERS if (run / "spec" / "settling" / corner / "settling_out.txt").exists()]
    if not runs:
        raise ValueError(f"{run}: no settling waveforms")
    figure, (whole, detail) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in runs:
        data = run / "spec" / "settling" / corner / "settling_out.txt"
        time, volts = columns(data)[:2]
        settled = value_at(time, volts, 5.49e-6)
        window = [(t, v) for t, v in zip(time, volts) if 1.9e-6 <= t <= 3.1e-6]
        whole.plot([t * 1e6 for t, _ in window], [v for _, v in window], label=corner)
        tail = [(t, v) for t, v in zip(time, volts) if 2.8e-6 <= t <= 3.0e-6]
        detail.plot([t * 1e9 - 2000 for t, _ in tail], [(v - settled) * 1e3 for _, v in tail], label=corner)
    for bound in (-SETTLING_LIMIT_MV, SETTLING_LIMIT_MV):
        detail.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("out (V)")
    whole.set_title("0.3 to 1.5 V step, period from 2 us")
    detail.set_xlabel("time in the period (ns)")
    detail.set_ylabel("out - settled value (mV)")
    detail.set_ylim(-2, 2)
    detail.set_title("end of the hold")
    detail.legend(fontsize=7)
    figure.text(0.01, 0.01, label, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out / "settling.png", dpi=90)


def buffer_loop(run, out, label, corner):
    data = run / "spec" / "buffer_ac" / corner / "buffer_loop.txt"
    values = columns(data)
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    for index, level in enumerate(("0.3 V", "0.9 V", "1.5 V")):
        frequency = values[4 * index]
        gain.semilogx(frequency, values[4 * index + 1], label=level)
        phase.semilogx(frequency, [180 + degrees for degrees in values[4 * index + 3]], label=level)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title(f"buffer into 2 pF at {corner}")
    gain.legend(fontsize=7)
    phase.set_ylabel("180 + phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-60, 200)
    figure.text(0.01, 0.01, label, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out / "buffer_loop.png", dpi=90)


def mismatch(run, out, label):
    logs = sorted((run / "spec" / "mismatch").rglob("run.log"))
    if not logs:
        raise ValueError(f"{run}: no mismatch runs")
    gains = [figure_in(log, "gain_error_pct") for log in logs]
    pedestals = [figure_in(log, "pedestal_mv") for log in logs]
    figure, axes = plt.subplots(figsize=(5, 3.4))
    axes.scatter(pedestals, gains, s=14)
    axes.set_xlabel("pedestal (mV)")
    axes.set_ylabel("gain error (%)")
    axes.set_title(f"{len(logs)} mismatch samples at slow_cold")
    axes.text(0.02, 0.95, f"limits {MISMATCH_GAIN_PCT} % and +/- {MISMATCH_PEDESTAL_MV:g} mV",
              transform=axes.transAxes, fontsize=7, va="top")
    figure.text(0.01, 0.01, label, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out / "mismatch.png", dpi=90)


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plot_datasheet.py RUN_DIR DOC_DIR BUFFER_CORNER LABEL")
    run, out, corner, label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3], sys.argv[4]
    settling(run, out, label)
    buffer_loop(run, out, label, corner)
    mismatch(run, out, label)


if __name__ == "__main__":
    main()
