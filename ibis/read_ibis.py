"""Reads the receiver model of an IBIS file with pyibis-ami and prints its numbers as plain text."""

import logging
import sys

from pyibisami.ibis.file import IBISModel


def row_text(volts, typ, low, high):
    return f"{volts!r} {typ!r} {low!r} {high!r}"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: read_ibis.py FILE.ibs")

    # A warning means pyibis-ami dropped or doubted part of the file.
    logging.basicConfig(level=logging.ERROR)
    ibis = IBISModel(sys.argv[1])
    if ibis.model_dict.get("warnings"):
        sys.exit("read_ibis: " + "; ".join(ibis.model_dict["warnings"]))

    model = ibis.model
    if model.mtype != "Input":
        sys.exit(f"read_ibis: the pad model is {model.mtype}, not Input")
    executables = model.ami_executables
    if len(executables) != 1:
        sys.exit("read_ibis: the model needs exactly one Executable line")

    print("voltage_range", *(repr(float(v)) for v in model.vrange))
    print("c_comp", *(repr(float(c)) for c in model.ccomp))
    print("zin_typ", repr(float(model.zin)))
    print("algorithmic_model", executables[0].dll, executables[0].ami)
    for keyword in ("gnd_clamp", "power_clamp"):
        curve = model.iv_data.curves[keyword]
        print(keyword, len(curve.v))
        for k, volts in enumerate(curve.v):
            print(row_text(float(volts), float(curve.i_typ[k]), float(curve.i_min[k]), float(curve.i_max[k])))
    print("end")


if __name__ == "__main__":
    main()
