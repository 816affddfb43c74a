# Reference charge against temperature
import concurrent.futures
import math
import os
import pathlib
import sys

import extract

RECORD = "qref_temperature.txt"
REFERENCE_TEMP = 25.0


def qref0_at(workdir, header, netlist, range_sel):
    """Qref of one range from the model's qref deck, which holds the references with ideal sources."""
    log = extract.run_deck("qref", pathlib.Path(workdir) / f"range{range_sel}", header, netlist, range_sel)
    qref0 = extract.qref_from_log(log)["qref0"]
    extract.check_bound("qref0", qref0, range_sel)
    return qref0


def run_corner():
    """Extract Qref of both ranges at the corner's temperature and record it in the run folder."""
    workdir, header, netlist = extract.corner_environment()
    try:
        temp = float(os.environ.get("SIGNOFF_TEMP", ""))
    except ValueError:
        raise extract.ExtractionError(f"SIGNOFF_TEMP {os.environ.get('SIGNOFF_TEMP')!r} is not a temperature") from None

    # run both ranges at once, one core each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {range_sel: pool.submit(qref0_at, workdir, header, netlist, range_sel) for range_sel in (0, 1)}
        charges = {range_sel: run.result() for range_sel, run in runs.items()}

    with open(pathlib.Path(workdir) / RECORD, "w") as handle:
        for range_sel, qref0 in charges.items():
            handle.write(f"{temp:g} {range_sel} {qref0:.9e}\n")
    for range_sel, qref0 in charges.items():
        print(f"r{range_sel}_qref0_fc = {qref0 * 1e15:.3f}")


def read_records(paths):
    """Qref by range and temperature from the records of the corner runs."""
    charges = {0: {}, 1: {}}
    for path in paths:
        for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
            parts = line.split()
            try:
                temp, range_sel, qref0 = float(parts[0]), int(parts[1]), float(parts[2])
            except (IndexError, ValueError):
                raise extract.ExtractionError(f"{path}: line {number} is not temperature, range and qref0") from None
            if len(parts) != 3 or range_sel not in charges or not math.isfinite(temp) or not math.isfinite(qref0):
                raise extract.ExtractionError(f"{path}: line {number} is not temperature, range and qref0")
            if temp in charges[range_sel]:
                raise extract.ExtractionError(f"{path}: range {range_sel} at {temp:g} C is recorded twice")
            charges[range_sel][temp] = qref0
    return charges


def drift_table(charges):
    """Rows of range, temperature, qref0, drift from 25 C in ppm/C and the full-scale count error in %.
    The count goes as 1/Qref, so it moves against Qref."""
    rows = []
    for range_sel, by_temp in charges.items():
        if REFERENCE_TEMP not in by_temp or len(by_temp) < 2:
            raise extract.ExtractionError(f"range {range_sel} needs 25 C and another temperature, "
                                          f"has {sorted(by_temp)}")
        reference = by_temp[REFERENCE_TEMP]
        if reference <= 0.0:
            raise extract.ExtractionError(f"range {range_sel}: qref0 at 25 C is not positive")
        for temp in sorted(by_temp):
            qref0 = by_temp[temp]
            if temp == REFERENCE_TEMP:
                rows.append((range_sel, temp, qref0, 0.0, 0.0))
                continue
            ppm_per_c = (qref0 / reference - 1.0) / (temp - REFERENCE_TEMP) * 1e6
            count_pct = (reference / qref0 - 1.0) * 100.0
            rows.append((range_sel, temp, qref0, ppm_per_c, count_pct))
    return rows


def temp_label(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


def summary(paths):
    rows = drift_table(read_records(paths))
    print("gain_drift: Qref at tt and 1.8 V, references held, drift from 25 C")
    print(f"{'range':>5} {'temp':>6} {'qref0':>10} {'drift':>10} {'count at FS':>12}")
    for range_sel, temp, qref0, ppm_per_c, count_pct in rows:
        print(f"{range_sel:5d} {temp:4.0f} C {qref0 * 1e15:7.2f} fC {ppm_per_c:6.1f} ppm/C {count_pct:+9.4f} %FS")
    for range_sel, temp, qref0, ppm_per_c, count_pct in rows:
        name = f"r{range_sel}_{temp_label(temp)}"
        print(f"{name}_qref0_fc = {qref0 * 1e15:.3f}")
        if temp != REFERENCE_TEMP:
            print(f"{name}_drift_ppm_per_c = {ppm_per_c:.2f}")
            print(f"{name}_count_pct_fs = {count_pct:.4f}")


def main(arguments):
    try:
        if arguments[:1] == ["summary"]:
            if len(arguments) < 2:
                raise extract.ExtractionError("summary needs the record of every corner run")
            summary(arguments[1:])
        elif not arguments:
            run_corner()
        else:
            raise extract.ExtractionError(f"unknown arguments {' '.join(arguments)}")
    except (extract.ExtractionError, OSError) as error:
        print(f"gain_drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
