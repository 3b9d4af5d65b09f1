#!/usr/bin/env python3
# ============================================================================
# logic.py  Icarus benches of the frequency counter
# ============================================================================
"""Run the counter's self-checking bench and its reset test in Icarus.

As a signoff command bench named logic, the figures print as
failures, code_error_lsb and unknown_outputs. With --model the 16 test
frequencies come from the Verilog-A model, characterised at the bench's
corner, and each ccode's code is written to codes.csv in the work folder.
"""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
BENCH = ROOT / "verif" / "fcount_tb.sv"
RESET_BENCH = ROOT / "verif" / "fcount_reset_tb.sv"
RTL = ROOT / "rtl" / "fcount.sv"

CODES = 16
STEP_HZ = 2.5e6
FULL_SCALE = 1024
MAX_PRINTS = 20

NOISE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class LogicError(Exception):
    """The benches could not be built, run or read."""


# ---------------------------------------------------------------- stimulus
def read_frequencies(path):
    """Test frequencies in Hz from a file of 16 values in MHz, ccode 0 first."""
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            values.append(float(text) * 1e6)
        except ValueError:
            raise LogicError(f"{path}:{number}: not a frequency: {text!r}") from None
    return values


def check_frequencies(frequencies):
    values = [float(value) for value in frequencies]
    if len(values) != CODES:
        raise LogicError(f"{len(values)} test frequencies, one for each of the {CODES} ccodes needed")
    for index, value in enumerate(values):
        if not math.isfinite(value) or value <= 0:
            raise LogicError(f"ccode {index}: test frequency {value} Hz")
    return values


def write_stimulus(frequencies, work):
    """freqs.hex for $readmemh, in kHz."""
    path = Path(work) / "freqs.hex"
    path.write_text("".join(f"{round(value / 1e3):08x}\n" for value in frequencies))
    return path


# ---------------------------------------------------------------- simulation
def _run(command, log, work):
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]}: {error}") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LogicError(f"{' '.join(map(str, command))} exited with {done.returncode}; see {log}")
    return done.stdout


def simulate(work, rtl=RTL):
    """Compile and run both benches; return their outputs."""
    work = Path(work).resolve()
    outputs = []
    for name, bench, plusargs in (("fcount_tb", BENCH, ["+freqs=freqs.hex"]),
                                  ("fcount_reset_tb", RESET_BENCH, [])):
        image = work / f"{name}.vvp"
        _run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(bench), str(Path(rtl).resolve())],
             work / f"{name}.compile.log", work)
        outputs.append(_run(["vvp", "-n", str(image), *plusargs], work / f"{name}.log", work))
    return outputs


# ---------------------------------------------------------------- parsing
def _code(text):
    return int(text) if re.fullmatch(r"\d+", text) else None


def parse_bench(text, frequencies):
    """failures and the largest code error in steps, from the main bench's output."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not NOISE.match(line.strip())]
    failures, printed, errors, steps = None, 0, [], {}
    for line in lines:
        if line == "done" or line.startswith("FAIL "):
            printed += line != "done"
        elif match := re.fullmatch(r"(frame|step) ccode=(\d+) code=(\w+)(?: valid=([01xz]))?", line):
            index = int(match[2])
            if index >= CODES or (match[1] == "step") != bool(match[4]):
                raise LogicError(f"bench: garbled line {line!r}")
            code = _code(match[3])
            # An unknown code counts as a full-scale error.
            errors.append(FULL_SCALE if code is None else abs(code - frequencies[index] / STEP_HZ))
            if match[1] == "step":
                steps[index] = code
        elif match := re.fullmatch(r"summary failures=(\d+)", line):
            if failures is not None:
                raise LogicError("bench: two summaries")
            failures = int(match[1])
        else:
            raise LogicError(f"bench: unexpected line {line!r}")
    if not lines or lines[-1] != "done":
        raise LogicError("bench: the run did not finish")
    if failures is None:
        raise LogicError("bench: no summary")
    if printed != min(failures, MAX_PRINTS):
        raise LogicError(f"bench: {printed} failures printed against {failures} counted")
    if missing := sorted(set(range(CODES)) - set(steps)):
        raise LogicError(f"bench: no result for ccode {missing}")
    return {"failures": failures, "code_error_lsb": max(errors), "codes": steps}


def parse_reset(text):
    """unknown_outputs from the reset test's output."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not NOISE.match(line.strip())]
    reported, summary = 0, None
    for line in lines:
        if re.fullmatch(r"unknown \w+ bit \d+ at [\d.]+ ns", line):
            reported += 1
        elif match := re.fullmatch(r"summary unknown_outputs=(\d+) samples=(\d+)", line):
            if summary is not None:
                raise LogicError("reset test: two summaries")
            summary = (int(match[1]), int(match[2]))
        elif line != "done" and not re.fullmatch(r"codes .*", line):
            raise LogicError(f"reset test: unexpected line {line!r}")
    if not lines or lines[-1] != "done":
        raise LogicError("reset test: the run did not finish")
    if summary is None:
        raise LogicError("reset test: no summary")
    if summary[1] == 0 or summary[0] != reported:
        raise LogicError(f"reset test: {reported} unknown bits listed against {summary[0]} counted "
                         f"in {summary[1]} samples")
    return {"unknown_outputs": summary[0]}


# ---------------------------------------------------------------- entry points
def run(frequencies, work, rtl=RTL):
    """Figures of both benches for 16 test frequencies in Hz, ccode 0 first."""
    values = check_frequencies(frequencies)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    write_stimulus(values, work)
    bench, reset = simulate(work, rtl)
    return parse_bench(bench, values) | parse_reset(reset)


def model_frequencies(work):
    """f0 and test frequency of the model at each ccode, from block runs at
    the corner of the signoff environment."""
    from charac.spice import SimError
    from charac.testfreq import frequencies
    try:
        found = frequencies(folder=Path(work) / "testfreq")
    except SimError as error:
        raise LogicError(f"model: {error}") from None
    return [found[code] for code in range(CODES)]


def write_codes(path, model, codes):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ccode", "f0_hz", "test_hz", "code"])
        for index, value in enumerate(model):
            code = codes.get(index)
            writer.writerow([index, f"{value.f0_hz:.6e}", f"{value.test_hz:.6e}",
                             "x" if code is None else code])


def report(figures):
    return "\n".join([f"failures = {figures['failures']}",
                      f"code_error_lsb = {figures['code_error_lsb']:.3f}",
                      f"unknown_outputs = {figures['unknown_outputs']}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--freqs", help="file of 16 test frequencies in MHz, ccode 0 first")
    source.add_argument("--model", action="store_true",
                        help="take the test frequencies from the model at the signoff corner")
    parser.add_argument("--work", required=True, help="folder for the stimulus, images and logs")
    parser.add_argument("--rtl", default=str(RTL), help="counter source")
    args = parser.parse_args(argv)
    try:
        if args.model:
            model = model_frequencies(args.work)
            figures = run([value.test_hz for value in model], args.work, args.rtl)
            write_codes(Path(args.work) / "codes.csv", model, figures["codes"])
        else:
            figures = run(read_frequencies(args.freqs), args.work, args.rtl)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 2
    print(report(figures))
    if figures["unknown_outputs"]:
        print(f"logic: {figures['unknown_outputs']} output bits unknown after reset", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
