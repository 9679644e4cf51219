import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_bench import run_model  # noqa: E402
from model_compare import CompareError, fit_line, read_samples  # noqa: E402
from model_parameters import read_printed  # noqa: E402

BENCH_CP = 1e-12
MUX_CP = [0.0, 0.5e-12, 1.0e-12, 1.5e-12, 2.0e-12]
INPUTS = 61
VREF = 0.9


def main(arguments):
    if len(arguments) != 3:
        print("usage: model_record.py BENCH_LOG PLOT FOLDER", file=sys.stderr)
        return 2
    log, picture, folder = (Path(argument) for argument in arguments)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        parameters = read_printed(log.read_text())
        # the bus keeps its own capacitance when the mux parasitic changes
        bus_own = parameters["Cbus"] - BENCH_CP
        revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
        figure, axes = plot.subplots(figsize=(6, 3.6), dpi=100)
        print(f"model at tt, {INPUTS} inputs from 0.3 to 1.5 V, parameters from {log}, commit {revision or 'unknown'}")
        print(f"bus_own_extracted_ff = {bus_own * 1e15:.4g}")
        for cp in MUX_CP:
            samples = read_samples(run_model(folder, dict(parameters, Cbus=bus_own + cp), VREF,
                                             inputs=INPUTS, name=f"record_{cp * 1e15:.0f}ff"))
            slope, intercept = fit_line(samples)
            errors = [(held - level) * 1e6 for level, held in samples]
            inl = max(abs(held - intercept - slope * level) for level, held in samples) * 1e6
            label = f"{cp * 1e12:.1f}"
            print(f"cp {label} pF: gain_error_model_pct = {(slope - 1) * 100:.5f}, "
                  f"inl_model_uv = {inl:.3f}, held error {errors[0]:.1f} uV at 0.3 V and {errors[-1]:.1f} uV at 1.5 V")
            axes.plot([level for level, _ in samples], errors, label=f"Cp {label} pF")
    except (CompareError, OSError, subprocess.CalledProcessError) as error:
        print(f"model record failed: {error}", file=sys.stderr)
        return 1

    axes.set_xlabel("input (V)")
    axes.set_ylabel("held error at out (uV)")
    axes.set_title("Model at tt, Csh1 and Csh2 around the hold amplifier", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
