#!/usr/bin/env python3
# Runs the AMI library through pyibis-ami: Init on an impulse matrix, then GetWave on a symbol stream
import argparse
import re
import sys
from ctypes import c_double

import numpy as np
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents

UI = 500e-12


def fail(message):
    print(f"run_ami: {message}", file=sys.stderr)
    sys.exit(2)


def read_parameters(ami_file, given_file):
    errors, _, root, _, _, specific = parse_ami_file_contents(open(ami_file).read())
    if errors:
        fail(f"{ami_file}: {errors}")
    parameters = {}
    for name, parameter in specific.items():
        default = getattr(parameter, "pdefault", None)
        parameters[name] = default if default is not None else parameter.pvalue
    for line in open(given_file):
        fields = line.split(None, 1)
        if not fields:
            continue
        if len(fields) != 2:
            fail(f"{given_file}: '{line.strip()}' is not a name and a value")
        name, text = fields[0], fields[1].strip()
        if name not in specific:
            fail(f"{given_file}: {name} is not a parameter of {ami_file}")
        kind = specific[name].ptype
        if kind == "String":
            if not (text.startswith('"') and text.endswith('"')):
                fail(f"{given_file}: {name} takes a quoted string")
            parameters[name] = text[1:-1]
        elif kind == "Integer":
            parameters[name] = int(text)
        else:
            parameters[name] = float(text)
    return {"root_name": root, **parameters}


def read_impulse(path, samples_per_ui):
    lines = open(path).read().split("\n")
    match = re.fullmatch(r"interval (\S+)", lines[0])
    if not match:
        fail(f"{path}: the first line is not 'interval SECONDS'")
    interval = float(match.group(1))
    columns = np.loadtxt(lines[1:], ndmin=2)
    if columns.shape[1] not in (1, 3) or not np.all(np.isfinite(columns)):
        fail(f"{path}: expected one or three finite columns")
    given = round(UI / interval)
    if abs(given * interval - UI) > 1e-6 * UI or given % samples_per_ui:
        fail(f"{path}: {given} samples a UI cannot be taken down to {samples_per_ui}")

    # resample through the step response, which keeps the pulse of a UI exact
    factor = given // samples_per_ui
    step = np.cumsum(columns, axis=0)
    rows = step.shape[0] // factor
    coarse = step[0:rows * factor:factor]
    impulse = np.diff(coarse, axis=0, prepend=np.zeros((1, coarse.shape[1])))
    return impulse, UI / samples_per_ui


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--library", required=True)
    arguments.add_argument("--ami", required=True, help="the .ami parameter file")
    arguments.add_argument("--parameters", required=True, help="lines of NAME VALUE over the file's defaults")
    arguments.add_argument("--impulse", required=True, help="'interval S' then rows of victim [far near]")
    arguments.add_argument("--symbols", required=True, help="victim levels, -3 to 3, one a line")
    arguments.add_argument("--samples-per-ui", type=int, default=64)
    arguments.add_argument("--block", type=int, default=0, help="samples a GetWave call; 0 takes the row size")
    arguments.add_argument("--out", required=True)
    options = arguments.parse_args()

    parameters = read_parameters(options.ami, options.parameters)
    impulse, interval = read_impulse(options.impulse, options.samples_per_ui)
    rows, columns = impulse.shape
    levels = np.loadtxt(options.symbols, ndmin=1)
    if levels.size == 0 or not np.all(np.isin(levels, (-3, -1, 0, 1, 3))):
        fail(f"{options.symbols}: levels must be -3, -1, 0, 1 or 3")

    model = AMIModel(options.library)
    flat = impulse.T.flatten()
    initializer = AMIModelInitializer(parameters, channel_response=(c_double * flat.size)(*flat), row_size=rows,
                                      num_aggressors=columns - 1, sample_interval=c_double(interval),
                                      bit_time=c_double(UI))
    model.initialize(initializer)
    message = model.msg.decode() if isinstance(model.msg, bytes) else str(model.msg)
    if "refused" in message or not message.startswith("jaspra_ami: ready"):
        fail(f"Init: {message}")

    init = model.ami_params_out
    init = init.decode() if isinstance(init, bytes) else str(init)

    # the host's side: the victim's symbols, +3 as 1.0, through its channel
    stimulus = np.repeat(levels / 3.0, options.samples_per_ui)
    wave = np.convolve(stimulus, impulse[:, 0])[: stimulus.size]

    reports = []
    if options.block:
        for start in range(0, wave.size, options.block):
            chunk = wave[start: start + options.block]
            _, _, out = model.getWave(chunk, bits_per_call=options.block // options.samples_per_ui + 1)
            reports += out
    else:
        _, _, reports = model.getWave(wave)

    with open(options.out, "w") as out:
        out.write(f"init {init}\n")
        reports = [r.decode() if isinstance(r, bytes) else str(r) for r in reports]
        for report in reports:
            if "(Error" in report or not report.startswith("(jaspra"):
                fail(f"GetWave: {report}")
            samples = re.search(r'\(Samples "([^"]*)"\)', report)
            if samples and samples.group(1):
                for sample in samples.group(1).split(" "):
                    out.write("sample " + sample.replace(":", " ") + "\n")
        last = reports[-1] if reports else ""
        for name in ("Windows", "Lock", "Lock_Cycle", "PI_Code", "DAC_Code", "Dwell_Code"):
            found = re.search(rf"\({name} (-?\d+)\)", last)
            if found:
                out.write(f"{name.lower()} {found.group(1)}\n")


if __name__ == "__main__":
    main()
