#!/usr/bin/env python3
# The AMI library loaded by pyibis-ami through ami/run_ami.py, on the cases that build/ami/ami_cases writes
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "build/ami/cases"
WORK = ROOT / "build/ami/test"
UI = 500e-12
failures = []


def run(name, parameters, impulse, symbols, samples_per_ui=64, block=0, corner="identity.corner"):
    WORK.mkdir(parents=True, exist_ok=True)
    text = f'Corner "typical"\nCorner_Data "{CASES / corner}"\n' + parameters
    (WORK / f"{name}.parameters").write_text(text)
    out = WORK / f"{name}.txt"
    out.unlink(missing_ok=True)
    command = [str(ROOT / "build/venv/bin/python"), str(ROOT / "ami/run_ami.py"),
               "--library", str(ROOT / "build/ami/jaspra_ami.so"), "--ami", str(ROOT / "ami/jaspra.ami"),
               "--parameters", str(WORK / f"{name}.parameters"), "--impulse", str(CASES / impulse),
               "--symbols", str(symbols), "--samples-per-ui", str(samples_per_ui), "--block", str(block),
               "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    samples, figures = [], {}
    if done.returncode == 0:
        for line in out.read_text().splitlines():
            fields = line.split()
            if fields[0] == "sample":
                samples.append((float(fields[1]), float(fields[2]), int(fields[3])))
            elif fields[0] != "init":
                figures[fields[0]] = int(fields[1])
    return done, samples, figures


def check(name, condition, detail=""):
    print(f"{'pass' if condition else 'FAIL'}  {name}{': ' + detail if detail else ''}")
    if not condition:
        failures.append(name)


def write_symbols(name, levels):
    path = WORK / f"{name}.symbols"
    WORK.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{level}\n" for level in levels))
    return path


prbs = [int(line) for line in (CASES / "prbs7.symbols").read_text().split()]
codes = "PI_Code 27\nDAC_Code 14\nTrim_u0 -4\nTrim_m0 6\nTrim_l0 -2\n"
short = write_symbols("short", prbs[:200])

# known answer: a flat channel at 0.3 V for +3 through the identity CTLE, and
# through twice that gain, sampled 247 ps into each symbol
for corner, gain in (("identity.corner", 1.0), ("double.corner", 2.0)):
    done, samples, _ = run(f"flat_{gain:g}", codes, "flat.impulse", short, corner=corner)
    wrong = [s for s in samples if abs(s[1] - gain * 0.1 * prbs[int(s[0] // UI)]) > 1e-9]
    check(f"flat channel at gain {gain:g} gives level * {gain * 0.1:g} V", done.returncode == 0 and
          len(samples) >= 150 and not wrong, done.stderr.strip() or f"{len(samples)} samples, {len(wrong)} off")

# the same case in 1,000-sample blocks and at 32 samples a UI gives the same decisions
alignment = "Aggressor_Delay 2.578e-10\nFar_Offset 478\nNear_Offset 442\nVictim_Run_In 0\nAggressor_Run_In 0\n"
long_run = write_symbols("long", prbs[:400])
base = run("whole", codes + alignment, "triangle.impulse", long_run, corner="pole.corner")[1]
for label, samples_per_ui, block in (("1,000-sample blocks", 64, 1000), ("32 samples a UI", 32, 0),
                                     ("32 samples a UI in 1,000-sample blocks", 32, 1000)):
    done, samples, _ = run(f"split_{samples_per_ui}_{block}", codes + alignment, "triangle.impulse", long_run,
                           samples_per_ui, block, corner="pole.corner")
    common = min(len(base), len(samples))
    same = common > 350 and all(base[i][2] == samples[i][2] for i in range(common))
    drift = max((abs(base[i][1] - samples[i][1]) for i in range(common)), default=1.0)
    check(f"{label}: same decisions as one block at 64", done.returncode == 0 and same and drift < 2e-3,
          done.stderr.strip() or f"{common} decisions, largest value change {drift * 1e3:.3f} mV")

# another aggressor window moves the samples
done, moved, _ = run("moved", codes + alignment.replace("Far_Offset 478", "Far_Offset 0")
                     .replace("Near_Offset 442", "Near_Offset 0"), "triangle.impulse", long_run, corner="pole.corner")
largest = max((abs(a[1] - b[1]) for a, b in zip(base, moved)), default=0)
check("aggressor offsets (0, 0) give other samples than (478, 442)", done.returncode == 0 and largest > 0.01,
      f"largest change {largest * 1e3:.1f} mV")

# refusals: another corner, a garbled corner file, a name the .ami file lacks
done = run("wrong_corner", codes, "flat.impulse", short)[0]
(WORK / "wrong_corner.parameters").write_text(
    (WORK / "wrong_corner.parameters").read_text().replace('Corner "typical"', 'Corner "slow"'))
done = subprocess.run([str(ROOT / "build/venv/bin/python"), str(ROOT / "ami/run_ami.py"), "--library",
                       str(ROOT / "build/ami/jaspra_ami.so"), "--ami", str(ROOT / "ami/jaspra.ami"), "--parameters",
                       str(WORK / "wrong_corner.parameters"), "--impulse", str(CASES / "flat.impulse"), "--symbols",
                       str(short), "--out", str(WORK / "wrong_corner.txt")], capture_output=True, text=True)
check("a slow Corner with a typical corner file is refused",
      done.returncode != 0 and "refused" in done.stderr and "measured at typical" in done.stderr, done.stderr.strip())
done = run("garbled", codes, "flat.impulse", short, corner="garbled.corner")[0]
check("a corner file without its end line is refused", done.returncode != 0 and "no end line" in done.stderr,
      done.stderr.strip())
done = run("unknown", codes + "Gain 2\n", "flat.impulse", short)[0]
check("a parameter that the .ami file lacks fails", done.returncode != 0 and "Gain" in done.stderr,
      done.stderr.strip())

# training on 48 us of PRBS7 with noise: lock, and a dwell within two steps of the model's code
model = dict(line.split() for line in (CASES / "model.txt").read_text().splitlines())
done, _, figures = run("training", "Noise 1\nReport_Samples 0\n" + alignment, "triangle.impulse",
                       CASES / "prbs7.symbols", 32)
dwell = figures.get("dwell_code", -1)
steps = min(abs(dwell - int(model["model_pi_code"])) % 64, 64 - abs(dwell - int(model["model_pi_code"])) % 64)
check("training locks and dwells within 2 steps of the model's code",
      done.returncode == 0 and figures.get("lock") == 1 and dwell >= 0 and steps <= 2,
      done.stderr.strip() or f"lock {figures.get('lock')} after {figures.get('lock_cycle')} cycles, "
      f"dwell {dwell}, model {model['model_pi_code']}")

print(f"{len(failures)} failed")
sys.exit(1 if failures else 0)
