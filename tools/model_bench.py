import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_compare import CompareError, compare, read_samples  # noqa: E402
from model_parameters import buffer_line, bus_capacitance, hold_parameters, printed_lines  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]

# sequencer timing of the sampled period in the hold deck, after one warm-up period
AZ_OPEN = 1437.5e-9
SMP_OPEN = 1468.75e-9
STEP_CHARGE = 6.3e-6 * 100e-9
HOLD_STATES = {"track": 1.43e-6, "rest": 1.99e-6, "plus": 2.59e-6, "minus": 3.29e-6, "again": 3.89e-6}

DRIVERS = """vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref 0 {vref}
ibench vdd ibias dc 10u
xdut vin bus vref ibias out tbus az smp rst rd tm vdd vddl 0 densh
.include %(root)s/benches/channel_loads.spice
vtm tm_logic 0 0
"""

HOLD_DECK = """model bench: extracted hold core in hold, with charge steps into the bus
.include %(header)s
.include %(netlist)s
.include channel.spice
* node voltages differ by microvolts between the hold states
.options reltol=1e-6
""" + DRIVERS + """vsource source 0 {vref}

* one warm-up period, then a sample taken at vref and held for 2.4 us
vaz az_logic 0 pwl(0 0 31.25n 0 32.25n {vddl} 437.5n {vddl} 438.5n 0 1031.25n 0 1032.25n {vddl} 1437.5n {vddl} 1438.5n 0)
vsmp smp_logic 0 pwl(0 0 31.25n 0 32.25n {vddl} 468.75n {vddl} 469.75n 0 1031.25n 0 1032.25n {vddl} 1468.75n {vddl} 1469.75n 0)
vrst rst_logic 0 pwl(0 0 31.25n 0 32.25n {vddl} 468.75n {vddl} 469.75n 0 1031.25n 0 1032.25n {vddl} 1468.75n {vddl} 1469.75n 0)
vrd rd_logic 0 pwl(0 0 500n 0 501n {vddl} 1000n {vddl} 1001n 0 1500n 0 1501n {vddl})

* steps of 0.63 pC, about what the bus brings at the ends of the input range
istep 0 bus pwl(0 0 2000n 0 2001n 6.3u 2100n 6.3u 2101n 0 2600n 0 2601n -6.3u 2800n -6.3u 2801n 0 3300n 0 3301n 6.3u 3400n 6.3u 3401n 0)
.ic v(xdut.xcore.x)={vref} v(xdut.xcore.y)={vref} v(bus)={vref} v(tbus)={vref}
%(params)s
.control
save v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcore.z) v(vin)
tran 0.5n 3.9u
wrdata hold.txt v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcore.z) v(vin)
.endc
.end
"""

BUS_DECK = """model bench: bus capacitance with rd open and the buffer's dc line
.include %(header)s
.include %(netlist)s
.include channel.spice
""" + DRIVERS + """vsource source 0 {vref}

* track with rst and rd open, so that only the bench source drives the bus
vaz az_logic 0 {vddl}
vsmp smp_logic 0 {vddl}
vrst rst_logic 0 0
vrd rd_logic 0 0
vbus bus 0 dc {vref} pwl(0 0.2 200n 0.2 1600n 1.6)
%(params)s
.control
save v(out) i(vbus)
dc vbus 0.3 1.5001 0.2
wrdata buffer.txt v(out)
tran 1n 1700n
wrdata ramp.txt i(vbus)
.endc
.end
"""

LINEARITY_DECK = """model bench: linearity of the extracted channel, as the linearity bench
.include %(header)s
.include %(netlist)s
.include channel.spice
xdut vin bus vref ibias out tbus az smp rst rd tm vdd vddl 0 densh
.include %(root)s/benches/channel_fixture.spice
.include sequencer.spice
%(source)s
%(params)s
.control
save v(vin) v(bus) v(out)
tran 0.5n 8u
wrdata linearity.txt v(vin) v(bus) v(out)
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text, re.M | re.S)
    if not match:
        raise BenchError(f"subcircuit {name} not found")
    return match.group(0)


def write_fixtures(folder):
    channel = (ROOT / "spice/densh.spice").read_text()
    mux = (ROOT / "spice/densh_testmux.spice").read_text()
    (folder / "channel.spice").write_text(
        subcircuit(channel, "densh") + "\n" + subcircuit(mux, "densh_testmux") + "\n")
    sequencer = (ROOT / "benches/sequencer_fixture.spice").read_text()
    (folder / "sequencer.spice").write_text(sequencer.replace("$ROOT", str(ROOT)))
    linearity = (ROOT / "benches/linearity.spice").read_text()
    source = [line for line in linearity.splitlines() if line.startswith("vsource ")]
    if len(source) != 1:
        raise BenchError("no source line in the linearity bench")
    return source[0]


def run_deck(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text()
    trouble = re.search(r"^.*(Error|error:|timestep too small|interrupted|singular).*$", log_text, re.M)
    if result.returncode != 0 or trouble:
        reason = trouble.group(0) if trouble else f"exit code {result.returncode}"
        raise BenchError(f"{name} deck failed: {reason.strip()}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name} deck wrote no {output}")


def load_columns(path, vectors):
    """Time and one column per vector from an ngspice wrdata file."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * vectors or len(data) < 2 or not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{path.name} has an unexpected shape {data.shape}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(vectors)]


def sample(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"time {at} outside the simulated span")
    return float(numpy.interp(at, time, values))


def corner_parameters(header):
    lines = [line for line in Path(header).read_text().splitlines() if line.startswith(".param")]
    if not lines:
        raise BenchError("the header sets no parameters")
    return "\n".join(lines)


def block_parameters(folder, context):
    run_deck(folder, "hold", HOLD_DECK % context, ["hold.txt"])
    time, (x, y, z, vin) = load_columns(folder / "hold.txt", 4)
    states = {name: (at, sample(time, x, at), sample(time, y, at), sample(time, z, at))
              for name, at in HOLD_STATES.items()}
    vin_rest = sample(time, vin, HOLD_STATES["rest"])

    run_deck(folder, "bus", BUS_DECK % context, ["buffer.txt", "ramp.txt"])
    levels, (out,) = load_columns(folder / "buffer.txt", 1)
    if len(levels) != len(LEVELS) or numpy.max(numpy.abs(levels - LEVELS)) > 1e-6:
        raise BenchError(f"buffer sweep levels {levels}")
    buffer_gain, buffer_offset = buffer_line(list(levels), list(out))

    # the bench source ramps at 1 V/us from 200 ns, and takes the bus charge as its current
    time, (current,) = load_columns(folder / "ramp.txt", 1)
    ramp = time >= 200e-9
    charge = numpy.concatenate([[0.0], numpy.cumsum(-(current[1:] + current[:-1]) / 2 * numpy.diff(time))])
    voltage = 0.2 + (time[ramp] - 200e-9) * 1e6
    charges = [float(numpy.interp(level, voltage, charge[ramp])) for level in LEVELS]
    cbus = bus_capacitance(LEVELS, charges)

    parameters = hold_parameters(states, STEP_CHARGE, cbus, vin_rest, AZ_OPEN, SMP_OPEN)
    parameters.update({"Cbus": cbus, "BufferGain": buffer_gain, "BufferOffset": buffer_offset})
    return parameters


def run_model(folder, parameters, vref, inputs=7, first=0.3, last=1.5, name="model"):
    values = dict(parameters, Vref=vref, First=first, Last=last)
    options = [f"-Pdensh_model_tb.{key}={value:.10g}" for key, value in values.items()]
    options.append(f"-Pdensh_model_tb.Inputs={inputs}")
    program = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "densh_model_tb", "-o", str(program), *options,
                    str(ROOT / "model/densh_model_tb.sv"), str(ROOT / "model/densh_model.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    if "warm-up done" not in lines or "done" not in lines:
        raise BenchError(f"{name} run did not finish")
    held = lines[lines.index("warm-up done") + 1:lines.index("done")]
    (folder / f"{name}.txt").write_text("\n".join(held) + "\n")
    return folder / f"{name}.txt"


def extracted_samples(folder, context):
    run_deck(folder, "linearity", LINEARITY_DECK % context, ["linearity.txt"])
    time, (vin, bus, out) = load_columns(folder / "linearity.txt", 3)
    lines = []
    for period in range(1, len(LEVELS) + 1):
        sampled = sample(time, vin, (period + 0.43) * 1e-6)
        held_at = (period + 0.99) * 1e-6
        lines.append(f"sample {sampled:.12f} {sample(time, bus, held_at):.12f} {sample(time, out, held_at):.12f}")
    path = folder / "extracted.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vref = float(os.environ["SIGNOFF_VREF"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        source = write_fixtures(folder)
        context = {"header": header, "netlist": netlist, "root": ROOT, "source": source,
                   "params": corner_parameters(header)}
        parameters = block_parameters(folder, context)
        model_path = run_model(folder, parameters, vref)
        extracted_path = extracted_samples(folder, context)
        model = read_samples(model_path)
        extracted = read_samples(extracted_path)
        figures = compare(model, extracted)
        bus_figures = compare(read_samples(model_path, "bus"), read_samples(extracted_path, "bus"))
    except (BenchError, CompareError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"model bench failed: {error}")
        return 1

    print("source of the parameters: extracted hold core in hold (gain, Csh2, Cinput, charges, leakage) and with rd open (bus)")
    print("Csh1 is taken as 4 of the 12 units of Csh2, and Cinput counts the layout's y to z coupling (1 + gain) times")
    print("source of the buffer line: schematic buffer, dc sweep of 0.3 to 1.5 V")
    print("figures without model, extracted or schematic in their name compare the model with the extracted channel")
    for line in printed_lines(parameters):
        print(line)
    for level, (_, held) in zip(LEVELS, model):
        print(f"held_error_model_{level * 10:02.0f}_uv = {(held - level) * 1e6:.6g}")
    for level, (sampled, held) in zip(LEVELS, extracted):
        print(f"held_error_extracted_{level * 10:02.0f}_uv = {(held - sampled) * 1e6:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("the bus figures compare the held bus ahead of the buffer")
    for name in ("gain_error_model_pct", "gain_error_extracted_pct", "held_error_difference_signed_uv"):
        print(f"bus_{name} = {bus_figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
