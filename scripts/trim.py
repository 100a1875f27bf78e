"""Gain and pedestal trim search"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from transfer import ADC_RANGE, FULL_SCALE_GEV, NOMINAL_KNEES, UNIT, energy_of, fit_segments, ramp_part  # noqa: E402
from wrdata import DataError, need, read  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHAIN = ROOT / "benches" / "chain.spice"
HELD = ROOT / "benches" / "trim.spice"
SLICES = (16, 5, 2, 1)
NOMINAL_UNITS = (24, 8, 3, 1)
CURVES = {"b": 0, "a": 1}
CODES = range(16)
MIDDLE = 8
HELD_NAMES = tuple(f"trim{size}" for size in SLICES) + ("trimp",)
# Slice codes of the fitting runs, every slice at the same code
PROBES = (4, 8, 12)
# Ramp as in the transfer bench, with a finer step for the short first segment of curve B
RAMP = "pwl(0 0 30u 0 230u 1.0)"
STEP = "0.1u"
STOP = "230u"
MINUTES = 10
# Pedestal codes of the step run, at zero energy on curve B
PEDESTAL_PROBES = (0, 15)
PEDESTAL_LINE = re.compile(r"(?im)^pedestal_code(\d+)\s*=\s*(\S+)\s*$")
HELD_LINE = re.compile(r"(?im)^\.param\s+(.*)$")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|undefined parameter|too (few|many) parameters")


# Fitting

def slice_gains(slopes):
    """Slice gains in units, ordered 16, 5, 2, 1, from the four segment slopes in V/V."""
    if len(slopes) != 4 or not np.all(np.isfinite(slopes)):
        raise DataError(f"four finite segment slopes are needed, not {slopes!r}")
    units = [slope / UNIT for slope in slopes]
    return (units[0] - units[1], units[1] - units[2], units[2] - units[3], units[3])


def fit_lines(gains_by_code):
    """Each slice's gain as (gain at code 0, gain per code step), by least squares over the runs.

    gains_by_code maps one code, held on every slice, to the slice gains at that code.
    """
    codes = sorted(gains_by_code)
    if len(codes) < 2:
        raise DataError(f"a line needs runs at two codes at least, not {codes}")
    table = np.array([gains_by_code[code] for code in codes], dtype=float)
    lines = []
    for column, size in enumerate(SLICES):
        step, offset = np.polyfit(codes, table[:, column], 1)
        if not step > 0:
            raise DataError(f"the gain of slice {size} does not rise with its code ({step:+.4g} units a step)")
        lines.append((offset, step))
    return lines


def segment_units(lines, codes):
    """Segment gains in units that the slice lines predict at the given slice codes."""
    gains = [offset + step * code for (offset, step), code in zip(lines, codes)]
    return [sum(gains[segment:]) for segment in range(4)]


def pick_codes(lines_by_curve):
    """The slice codes that centre the segments, slice 1 first, each minimising the larger error of the curves.

    Segment 4 rests on slice 1 alone, segment 3 on slices 2 and 1, and so on, so each slice is chosen
    with the ones below it already fixed. Only codes 0 to 15 are tried. Errors that agree to 1e-9 %
    are a tie, which goes to the code nearer 8 and then to the lower code.
    """
    if not lines_by_curve:
        raise DataError("no curve to trim")
    codes = [MIDDLE] * 4
    for slot in (3, 2, 1, 0):
        def cost(code):
            trial = codes[:slot] + [code] + codes[slot + 1:]
            worst = max(abs(error) for error in curve_errors(lines_by_curve, trial)[slot])
            return (round(worst, 9), abs(code - MIDDLE), code)
        codes[slot] = min(CODES, key=cost)
    return codes


def curve_errors(lines_by_curve, codes):
    """Per segment, the percent errors of every curve, in the curves' sorted order."""
    found = [[] for _ in range(4)]
    for curve in sorted(lines_by_curve):
        for segment, units in enumerate(segment_units(lines_by_curve[curve], codes)):
            found[segment].append(100 * (units / NOMINAL_UNITS[segment] - 1))
    return found


def worst(values):
    """The value farthest from zero; the first of equals."""
    return max(values, key=abs)


def window_of(extremes_by_curve, shift):
    """Least distance in volts from the outputs, moved by shift, to the ADC's range, over every curve."""
    return min(ADC_RANGE - max(high + shift, -(low + shift)) for low, high in extremes_by_curve.values())


def pick_pedestal(extremes_by_curve, step, held=MIDDLE):
    """The pedestal code whose least distance to the ADC's range, over the curves, is largest.

    extremes_by_curve maps a curve to its least and greatest output in volts, run at pedestal code
    held; step is the output's rise in volts for each code. Distances that agree to 1 nV are a tie,
    which goes to the code nearer 8 and then to the lower code.
    """
    if not extremes_by_curve:
        raise DataError("no curve to centre")
    if not (np.isfinite(step) and step > 0):
        raise DataError(f"the pedestal trim must raise the output, not move it {step!r} V a code")
    for curve, (low, high) in extremes_by_curve.items():
        if not (np.isfinite(low) and np.isfinite(high) and low <= high):
            raise DataError(f"curve {curve}: {low!r} to {high!r} V is not an output range")

    def cost(code):
        return (-round(window_of(extremes_by_curve, step * (code - held)), 9), abs(code - MIDDLE), code)
    return min(CODES, key=cost)


# Records

def ramp_of(path):
    """Energy and differential output of one ramp record from 0 to full scale."""
    vectors = read(path)
    sweep, part = ramp_part(vectors, path)
    output = need(vectors, "v(outp)", path)[part] - need(vectors, "v(outn)", path)[part]
    energy = energy_of(sweep[part])
    if energy[0] > 1e-9 or energy[-1] < FULL_SCALE_GEV * (1 - 1e-9) or np.any(np.diff(energy) <= 0):
        raise DataError(f"{path}: the ramp must rise from 0 to full scale")
    return energy, output


def slopes_of(path, curve):
    """The four segment slopes in V/V of one ramp record."""
    energy, output = ramp_of(path)
    slopes, _ = fit_segments(energy, output, NOMINAL_KNEES[curve])
    return slopes


def extremes_of(path):
    """Least and greatest differential output of one ramp record over 0 to full scale."""
    energy, output = ramp_of(path)
    inside = output[energy <= FULL_SCALE_GEV * (1 + 1e-9)]
    return float(np.min(inside)), float(np.max(inside))


def step_of(path):
    """Output rise in volts for each pedestal code, from the log of the step run."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    found = {}
    for code, value in PEDESTAL_LINE.findall(text):
        try:
            found[int(code)] = float(value)
        except ValueError:
            raise DataError(f"{path}: the output at pedestal code {code} is {value!r}, not a number") from None
    missing = [code for code in PEDESTAL_PROBES if code not in found or not np.isfinite(found[code])]
    if missing:
        raise DataError(f"{path}: no output at pedestal code {', '.join(map(str, missing))}")
    low, high = PEDESTAL_PROBES
    return (found[high] - found[low]) / (high - low)


def read_held(path):
    """The held codes of benches/trim.spice, ordered 16, 5, 2, 1 and the pedestal code."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    found = {}
    for line in HELD_LINE.findall(text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            found[name.lower()] = value
    codes = []
    for name in HELD_NAMES:
        value = found.get(name)
        if value is None or not re.fullmatch(r"\d+", value) or int(value) not in CODES:
            raise DataError(f"{path}: {name} is {value!r}, not a code from 0 to 15")
        codes.append(int(value))
    return codes


def held_text(codes):
    """The text of benches/trim.spice for the codes ordered as HELD_NAMES."""
    if len(codes) != len(HELD_NAMES):
        raise DataError(f"{len(HELD_NAMES)} codes are held, not {len(codes)}")
    return (
        "* Held trim codes, written by scripts/trim.py from a search at tt, 27 C\n"
        "* Run `build/venv/bin/python scripts/trim.py --write` again after any change to the slices, the\n"
        "* summing amplifier or the bias. Every bench holds these codes.\n"
        ".param " + " ".join(f"{name}={code}" for name, code in zip(HELD_NAMES, codes)) + "\n"
    )


# Decks

def defined_cells(path):
    if not path:
        return set()
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(path).read_text())}


def flatten(path, skipped, parents=()):
    """The bench wiring with its includes read in, less the models and any cell that the netlist already holds."""
    path = Path(path).resolve()
    if path in parents:
        raise DataError(f"{path} includes itself")
    lines, inside = [], None
    for line in path.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if inside:
            inside = None if word == ".ends" else inside
            continue
        if word == ".subckt" and line.split()[1].lower() in skipped:
            inside = line.split()[1]
            continue
        if word.startswith(".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            lines += flatten(path.parent / name, skipped, (*parents, path))
        elif word not in (".lib", ".end"):
            lines.append(line)
    return lines


def own_header():
    """Models and conditions of the tt corner, for a run by hand."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([
        f".lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".option seed=1 reltol=1e-4",
        ".temp 27",
        ".param vdd=1.8",
    ]) + "\n"


def deck_text(title, header, netlist, wiring, curve, settings, folder):
    """One deck that runs the ramp on one curve for each (label, codes) setting."""
    lines = [title, f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    lines += wiring
    lines += ["Vdd VDD 0 {vdd}", f"Vsig SIG 0 dc 0 {RAMP}", "", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"alterparam range={CURVES[curve]}",
              f"alterparam codep={MIDDLE}"]
    for label, codes in settings:
        lines += [f"alterparam code{size}={code}" for size, code in zip(SLICES, codes)]
        # Saves follow each reset, which drops them
        lines += ["reset", "save v(sig) v(outp) v(outn)", f"tran {STEP} {STOP} 0 {STEP}", f"wrdata {record(folder, curve, label)} v(sig) v(outp) v(outn)",
                  f"echo \"trim: curve {curve}, {label} done\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pedestal_deck_text(header, netlist, wiring, codes):
    """One deck that prints the output at zero energy on curve B for each pedestal probe code."""
    lines = ["klocompander trim search, pedestal step", f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    lines += wiring
    lines += ["Vdd VDD 0 {vdd}", "Vsig SIG 0 dc 0", "", ".control", "set num_threads=1", "alterparam range=0"]
    lines += [f"alterparam code{size}={code}" for size, code in zip(SLICES, codes)]
    for code in PEDESTAL_PROBES:
        lines += [f"alterparam codep={code}", "reset", "op", "let out_v = v(outp) - v(outn)",
                  f"echo \"pedestal_code{code} = $&out_v\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def record(folder, curve, label):
    return Path(folder) / f"trim_{curve}_{label}.txt"


def run_decks(folder, decks):
    """Run the decks side by side and raise DataError if one fails; return their logs."""
    jobs = {}
    for name, deck in decks.items():
        log = open(Path(folder) / f"{Path(deck).stem}.log", "w")
        jobs[name] = (subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log, Path(deck))
    failed = []
    for name, (process, log, deck) in jobs.items():
        try:
            code = process.wait(timeout=60 * MINUTES)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = "a time-out"
        log.close()
        text = Path(log.name).read_text(errors="replace")
        errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
        if code != 0 or errors:
            failed.append(f"{deck.name} ended with {code}: {errors[0] if errors else 'see ' + log.name}")
        elif "Transient op finished" in text:
            print(f"trim: {deck.name}, an operating point converged only through a transient, so check {log.name}", flush=True)
    if failed:
        raise DataError("; ".join(failed))
    return {name: Path(log.name) for name, (_, log, _) in jobs.items()}


def simulate(folder, header, netlist, wiring, settings, stage):
    """Run one deck for each curve, two at once, and return {curve: {label: slopes}}."""
    started, decks = time.monotonic(), {}
    for curve in CURVES:
        for label, _ in settings:
            record(folder, curve, label).unlink(missing_ok=True)
        deck = Path(folder) / f"trim_{stage}_{curve}.sp"
        deck.write_text(deck_text(f"klocompander trim search, {stage}, curve {curve}", header, netlist, wiring, curve, settings, folder))
        decks[curve] = deck
    run_decks(folder, decks)
    print(f"trim: {stage} runs done in {time.monotonic() - started:.0f} s", flush=True)
    return {curve: {label: slopes_of(record(folder, curve, label), curve) for label, _ in settings} for curve in CURVES}


def measure_step(folder, header, netlist, wiring, codes):
    """Output rise in volts for each pedestal code, at zero energy with the given gain codes."""
    deck = Path(folder) / "trim_pedestal.sp"
    deck.write_text(pedestal_deck_text(header, netlist, wiring, codes))
    logs = run_decks(folder, {"pedestal": deck})
    return step_of(logs["pedestal"])


# Search

def search(folder, header, netlist):
    wiring = flatten(CHAIN, defined_cells(netlist))

    # Fit each slice's gain over the probe codes
    print(f"trim: fitting runs at codes {', '.join(map(str, PROBES))} on curves {', '.join(CURVES)}", flush=True)
    probes = [(f"code{code:02d}", [code] * 4) for code in PROBES]
    measured = simulate(folder, header, netlist, wiring, probes, "fit")
    lines_by_curve = {}
    for curve, runs in measured.items():
        gains = {code: slice_gains(runs[f"code{code:02d}"]) for code in PROBES}
        lines_by_curve[curve] = fit_lines(gains)
        for size, (offset, step) in zip(SLICES, lines_by_curve[curve]):
            print(f"trim: curve {curve}, slice {size}: {offset + MIDDLE * step:.4f} units at code 8, "
                  f"{100 * step / (offset + MIDDLE * step):+.3f} % a step", flush=True)

    # Pick the codes and check them
    codes = pick_codes(lines_by_curve)
    predicted = curve_errors(lines_by_curve, codes)
    print(f"trim: picked codes {' '.join(map(str, codes))} for slices 16, 5, 2, 1", flush=True)
    for size, code in zip(SLICES, codes):
        if code in (CODES[0], CODES[-1]):
            print(f"trim: slice {size} is at the end of its range, code {code}", flush=True)
    checked = simulate(folder, header, netlist, wiring, [("check", codes)], "check")
    errors = [[] for _ in range(4)]
    for curve in sorted(checked):
        for segment, slope in enumerate(checked[curve]["check"]):
            errors[segment].append(100 * (slope / (NOMINAL_UNITS[segment] * UNIT) - 1))
    for segment in range(4):
        print(f"trim: segment {segment + 1}, curves {', '.join(sorted(checked))}: "
              f"{', '.join(f'{value:+.3f}' for value in errors[segment])} % measured, "
              f"{', '.join(f'{value:+.3f}' for value in predicted[segment])} % predicted", flush=True)
    gap = worst([measured_error - predicted_error for segment in range(4)
                 for measured_error, predicted_error in zip(errors[segment], predicted[segment])])

    # Centre the checked curves in the ADC's range with the pedestal trim
    step = measure_step(folder, header, netlist, wiring, codes)
    extremes = {curve: extremes_of(record(folder, curve, "check")) for curve in sorted(checked)}
    pedestal = pick_pedestal(extremes, step)
    window = window_of(extremes, step * (pedestal - MIDDLE))
    for curve, (low, high) in extremes.items():
        print(f"trim: curve {curve} spans {low:+.4f} to {high:+.4f} V at pedestal code {MIDDLE}", flush=True)
    print(f"trim: pedestal step {1000 * step:.3f} mV, code {pedestal} leaves {1000 * window:.1f} mV to the ADC's range",
          flush=True)
    if pedestal in (CODES[0], CODES[-1]):
        print(f"trim: the pedestal is at the end of its range, code {pedestal}", flush=True)
    return codes + [pedestal], [worst(values) for values in errors], gap, step, window


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="rewrite benches/trim.spice with the codes found")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        held = read_held(HELD)
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "trim")
        folder.mkdir(parents=True, exist_ok=True)
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header:
            # Run by hand: the tt models, and the schematic netlists through the top level
            header = folder / "header.spice"
            header.write_text(own_header())
            (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        codes, errors, gap, step, window = search(folder, header, netlist)
    except (DataError, OSError) as error:
        print(f"trim failed: {error}", flush=True)
        return 1

    for size, code in zip(SLICES, codes):
        print(f"code{size} = {code}")
    print(f"codep = {codes[-1]}")
    for segment, error in enumerate(errors, 1):
        print(f"seg{segment}_err_pct = {error:.4f}")
    print(f"check_gap_pct = {gap:.4f}")
    print(f"pedestal_step_mv = {1000 * step:.4f}")
    print(f"window_mv = {1000 * window:.2f}")
    print(f"codes_differ = {sum(new != old for new, old in zip(codes, held))}")
    if args.write:
        HELD.write_text(held_text(codes))
        print(f"trim: {HELD.relative_to(ROOT)} now holds codes {' '.join(map(str, codes))}")
    print(f"trim: done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
