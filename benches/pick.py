# Worst-case figures and decision check of the benches
import argparse
import bisect
import math
import os
import pathlib
import re
import sys

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NAME = re.compile(r"[A-Za-z_]\w*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.I)

# Latching edge of ph, read-back of take and decision margin in loop_pin
THRESHOLD = 0.9
TAKE_DELAY = 100e-9
MARGIN = 1e-3
COLUMNS = ("time", "ph", "take", "dv_cmp", "dv_pre")


class PickError(Exception):
    pass


def number(text, what):
    """Read one printed number, which must be finite."""
    text = text.strip()
    if NOT_FINITE.fullmatch(text):
        raise PickError(f"{what} is not finite: {text}")
    if not NUMBER.fullmatch(text):
        raise PickError(f"{what} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise PickError(f"{what} is not finite: {text}")
    return value


def read_candidates(text, names):
    """Return {name: (value, printed text)} from the lines 'name = number' of a log."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = wanted[match[1].lower()]
        if name in found:
            raise PickError(f"{name} is printed more than once")
        printed = match[2].strip()
        found[name] = (number(printed, name), printed)

    missing = [name for name in names if name not in found]
    if missing:
        raise PickError(f"{', '.join(missing)} not printed")
    return found


def pick(mode, candidates):
    """Return the printed text of the largest or smallest candidate, or of the largest in magnitude."""
    if mode == "max":
        return max(candidates, key=lambda candidate: candidate[0])[1]
    if mode == "min":
        return min(candidates, key=lambda candidate: candidate[0])[1]
    if mode == "maxabs":
        return max(candidates, key=lambda candidate: abs(candidate[0]))[1].lstrip("+-")
    raise PickError(f"unknown pick {mode}")


def read_waveform(path):
    """Return the columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise PickError(f"{path} is missing") from None
    if not lines:
        raise PickError(f"{path} is empty")

    # find the columns by name
    header = lines[0].split()
    for name in COLUMNS:
        if header.count(name) != 1:
            raise PickError(f"{path} has {header.count(name)} columns named {name}, not 1")
    columns = {name: [] for name in header}

    # read the rows
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise PickError(f"{path} line {line_number} has {len(fields)} fields, not {len(header)}")
        for name, field in zip(header, fields):
            columns[name].append(number(field, f"{name} on line {line_number} of {path}"))
        time = columns["time"]
        if len(time) > 1 and time[-1] <= time[-2]:
            raise PickError(f"time does not increase on line {line_number} of {path}")
    if len(columns["time"]) < 2:
        raise PickError(f"{path} holds fewer than two points")
    return columns


def rising_edges(time, values, after, count):
    """Return the times of the first count crossings of THRESHOLD upwards at or after a time."""
    edges = []
    previous = None
    for index, now in enumerate(time):
        if now < after:
            continue
        if previous is not None and values[previous] < THRESHOLD <= values[index]:
            edges.append(time[previous] + (THRESHOLD - values[previous]) * (now - time[previous])
                         / (values[index] - values[previous]))
            if len(edges) == count:
                return edges
        previous = index
    raise PickError(f"ph rises {len(edges)} times after {after:g} s, not {count}")


def value_at(time, values, at):
    """Interpolate a column linearly at a time within the run."""
    index = max(bisect.bisect_left(time, at), 1)
    if index >= len(time) or time[index - 1] > at:
        raise PickError(f"the waveform does not cover {at:g} s")
    return values[index - 1] + (at - time[index - 1]) * (values[index] - values[index - 1]) / (time[index] - time[index - 1])


def check_decisions(columns, count, after):
    """Return (checked, wrong, [(edge, dv_cmp, dv_pre)] of the wrong ones) over count latching edges."""
    time = columns["time"]
    checked, wrong = 0, []
    for edge in rising_edges(time, columns["ph"], after, count):
        dv = value_at(time, columns["dv_cmp"], edge)
        preamp = value_at(time, columns["dv_pre"], edge)
        take = value_at(time, columns["take"], edge + TAKE_DELAY)

        # A decision counts as wrong only where vint - vrefhi exceeds the margin against it.
        if abs(dv) > MARGIN:
            checked += 1
            if (dv > 0) != (take > THRESHOLD):
                wrong.append((edge, dv, preamp))
    return checked, wrong


def run_log(folder):
    try:
        return (folder / "run.log").read_text()
    except FileNotFoundError:
        raise PickError(f"{folder / 'run.log'} is missing") from None


def refuse_printed(text, names):
    """Fail where the deck prints a figure that this script prints, since the two would be judged as one."""
    printed = {match[1].lower() for match in map(LINE.match, text.splitlines()) if match}
    for name in names:
        if name.lower() in printed:
            raise PickError(f"run.log already prints {name}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print worst-case figures and decision checks from a bench run in $SIGNOFF_DIR.")
    modes = parser.add_subparsers(dest="mode", required=True)
    for mode, summary in (("max", "the largest candidate"), ("min", "the smallest candidate"),
                          ("maxabs", "the candidate largest in magnitude, without its sign")):
        picker = modes.add_parser(mode, help=f"print as FIGURE {summary}")
        picker.add_argument("figure")
        picker.add_argument("candidates", nargs="+")
    decisions = modes.add_parser("decisions", help="check the decisions of loop_pin from its waveform file")
    decisions.add_argument("waveform", help="wrdata file in $SIGNOFF_DIR")
    decisions.add_argument("--edges", type=int, required=True, help="latching edges to check")
    decisions.add_argument("--after", type=float, required=True, help="start of the check in seconds")
    options = parser.parse_args(arguments)

    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise PickError("SIGNOFF_DIR is not set")
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        text = run_log(folder)

        if options.mode == "decisions":
            if options.edges < 1:
                raise PickError(f"--edges must be at least 1, not {options.edges}")
            refuse_printed(text, ["decisions_checked", "decision_errors"])
            print(f"pick: checking {options.edges} decisions in {folder / options.waveform}", flush=True)
            checked, wrong = check_decisions(read_waveform(folder / options.waveform), options.edges, options.after)
            for edge, dv, preamp in wrong:
                print(f"decision at {edge:.6g} s disagrees with vint - vrefhi of {dv:.6g} V, preamp {preamp:.6g} V")
            print(f"decisions_checked = {checked}")
            print(f"decision_errors = {len(wrong)}")
            return 0

        # pick one figure among the candidates
        for name in (options.figure, *options.candidates):
            if not NAME.fullmatch(name):
                raise PickError(f"{name!r} is not a figure name")
        names = [name.lower() for name in options.candidates]
        if len(set(names)) != len(names) or options.figure.lower() in names:
            raise PickError(f"a name is given twice in {options.figure} {' '.join(options.candidates)}")
        refuse_printed(text, [options.figure])
        print(f"pick: {options.mode} of {', '.join(options.candidates)} in {folder / 'run.log'}", flush=True)
        found = read_candidates(text, options.candidates)
        print(f"{options.figure} = {pick(options.mode, [found[name] for name in options.candidates])}")
        return 0
    except PickError as error:
        print(f"pick: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
