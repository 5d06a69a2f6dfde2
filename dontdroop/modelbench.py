import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import design, model, rawfile, response

SUPPLY_SEEDS = range(1, 17)
REFERENCE_HZ = 100e3
NOISE_LOW_HZ = 1e3
RUN_MINUTES = 40


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_FS_MHZ")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def mismatch_header(text, seed):
    """The corner's header with each model library's mismatch section, where the library has one,
    and the given seed."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            section = f"{words[2]}_mismatch"
            library = Path(words[1].strip("\"'")).read_text()
            if re.search(rf"^\.lib\s+{section}\s*$", library, re.I | re.M):
                line = f"{words[0]} {words[1]} {section}"
        elif words and words[0].lower().startswith(".option") and any(w.startswith("seed=") for w in words):
            line = " ".join(f"seed={seed}" if w.startswith("seed=") else w for w in words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_deck(name, deck, folder, header, netlist, parameters=""):
    """Run a bench deck with the corner's header and cells, and parameters that override the deck's
    own; returns the log's lines, and fails on any error that the log shows."""
    body = Path(deck).read_text().splitlines()
    if body and body[-1].strip().lower() == ".end":
        body = body[:-1]
    header_path = folder / f"{name}.header.spice"
    header_path.write_text(header)
    text = [body[0], f'.include "{header_path}"', f'.include "{netlist}"', *body[1:]]
    if parameters:
        text.append(f".param {parameters}")
    text.append(".end")
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, timeout=RUN_MINUTES * 60)
    lines = design.read_lines(log)
    failed = [line for line in lines if re.match(r"\s*(error|fatal)\b", line, re.I)
              or "Timestep too small" in line or "simulation(s) aborted" in line]
    if done.returncode != 0 or failed:
        raise BenchError(f"{deck} failed (exit {done.returncode}): {failed[:2]}; see {log}")
    return lines


def figure(path, name):
    figures = design.read_figures(path, {name})
    if name not in figures:
        raise BenchError(f"{path}: no {name}")
    return figures[name]


def transistor_response(raw_path, freq):
    """The channel's differential response from its response run, with the run's frequency grid,
    which must reach from REFERENCE_HZ to freq."""
    data = rawfile.read(raw_path)
    grid = np.real(rawfile.vector(data, "frequency"))
    h = response.differential(data, "v(outp)", "v(outn)")
    if grid[0] > REFERENCE_HZ * 1.001 or grid[-1] < freq:
        raise BenchError(f"{raw_path}: the run does not reach {REFERENCE_HZ:g} Hz to {freq:g} Hz")
    return grid, h


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = env["SIGNOFF_NETLIST"]
    fs = float(env["SIGNOFF_FS_MHZ"]) * 1e6
    fb = fs / design.ideal.FS_OVER_FB
    range_bit = 1 if fs > 20e6 else 0

    # transistors: the channel after its trim search
    run_deck("channel", "benches/response.sp", folder, header, netlist)
    code = int(figure(folder / "channel.log", "trim_code"))
    grid, transistor = transistor_response(folder / "response.raw", fb)

    # block benches at the same code
    at_code = f"code={code} rng={range_bit}"
    run_deck("cell", "benches/model_cell.sp", folder, header, netlist, at_code)
    run_deck("scaling", "benches/cell_scaling.sp", folder, header, netlist, f"code={code}")
    run_deck("cmfb", "benches/cmfb.sp", folder, header, netlist)
    run_deck("passives", "benches/model_passives.sp", folder, header, netlist)
    run_deck("equaliser", "benches/model_equaliser.sp", folder, header, netlist, at_code)
    supply_logs = []
    for seed in SUPPLY_SEEDS:
        run_deck(f"supply{seed}", "benches/model_supply.sp", folder, mismatch_header(header, seed), netlist, at_code)
        supply_logs.append(folder / f"supply{seed}.log")

    # the model
    blocks = model.read_blocks(folder / "cell.log", folder / "cmfb.log", folder / "scaling.log", supply_logs)
    values = model.element_values(model.read_values("spice/design.param"), model.read_passives(folder / "passives.log"))
    network = model.channel(values, blocks, range_bit, wiring=model.read_wiring(netlist, parts=("ladder",)),
                            equaliser=model.read_ports(folder / "equaliser.log"))

    modelled = model.gain_db(network, grid, REFERENCE_HZ)
    measured = 20 * np.log10(np.abs(transistor))
    measured -= np.interp(math.log(REFERENCE_HZ), np.log(grid), measured)
    error = float(np.interp(math.log(fb), np.log(grid), modelled - measured))
    with open(folder / "model_response.csv", "w") as stream:
        stream.write("frequency_hz,model_db,transistors_db\n")
        for f, m, t in zip(grid, modelled, measured):
            stream.write(f"{f:.6e},{m:.5f},{t:.5f}\n")

    figures = {
        "trim_code": code,
        "band_edge_error_db": error,
        "model_gain_fb_db": float(model.gain_db(network, fb, REFERENCE_HZ)[0]),
        "sfdr_db": model.sfdr_db(network, fs),
        "noise_uv": model.integrated_noise_v(network, NOISE_LOW_HZ, fb) * 1e6,
        "psrr_db": model.psrr_db(network, NOISE_LOW_HZ, fb),
        "cubic_per_v2": blocks.cubic[range_bit],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
