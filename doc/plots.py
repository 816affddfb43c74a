# Datasheet plots
import argparse
import math
import pathlib
import re
import statistics
import sys

from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.ticker import EngFormatter

DEFAULT_RUNS = "build/signoff/insigma/spec"
BENCHES = ("model_inl", "model_inl_range1", "buffer_ac", "v2i_start")

INL_CAPACITANCES_PF = (10, 20, 40)
INL_COLUMNS = ["current_a", "count", "trimmed_count", "error_pct_fs"]
INL_LIMIT_PCT = 0.15
WINDOW_S = 1e-3

PIN_CAPACITANCES_PF = (10, 40)
PIN_PERIODS = 12
PIN_TRACE_PERIODS = 96

LOOP_PHASES = (0, 1)
LOOP_CAPACITANCES = ("10p", "20p", "40p")
LOOP_COLUMNS = ["frequency", "t_db", "t_deg"]
LOOP_STOP_HZ = 2e9

START_TEMPERATURES = (-40, 85)
START_COLUMNS = ["time", "i(vmeter_wake)", "i(vmeter_ramp)"]
ENABLE_S = 1e-6
START_STOP_S = 20e-6
START_LIMIT_US = 5.0

COLOURS = {10: "tab:blue", 20: "tab:green", 40: "tab:red"}
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
SIZE_WARNING = 60 * 1024


class PlotError(Exception):
    pass


# Run folders

def bench_roots(folders):
    """Map each bench that the plots need to the one folder that holds its runs."""
    roots = {}
    for folder in folders:
        folder = pathlib.Path(folder)
        if not folder.is_dir():
            raise PlotError(f"{folder} is not a folder")

        # accept the --out folder of signoff sim as well as its spec folder
        if (folder / "spec").is_dir():
            folder = folder / "spec"
        print(f"plots: listing {folder}")

        for bench in BENCHES:
            path = folder / bench
            if not path.is_dir():
                continue
            if bench in roots:
                raise PlotError(f"{bench} has runs under both {roots[bench].parent} and {folder}")
            roots[bench] = path

    missing = [bench for bench in BENCHES if bench not in roots]
    if missing:
        raise PlotError(f"no runs of {', '.join(missing)} under {', '.join(map(str, folders))}")
    return roots


def run_folder(root, name):
    path = root / name
    if not path.is_dir():
        found = sorted(entry.name for entry in root.iterdir() if entry.is_dir())
        raise PlotError(f"no run folder {path} (found {', '.join(found) or 'none'})")
    print(f"plots: run folder {path}")
    return path


def temperature_folders(root, corner):
    """Run folders of one corner that an 'at' sweep of temperature left, by temperature."""
    pattern = re.compile(re.escape(corner) + r"_temp_(-?[0-9.]+)")
    folders = {}
    for entry in sorted(root.iterdir()):
        match = pattern.fullmatch(entry.name)
        if match and entry.is_dir():
            folders[float(match.group(1))] = entry
    missing = [temp for temp in START_TEMPERATURES if temp not in folders]
    if missing:
        names = ", ".join(f"{corner}_temp_{temp}" for temp in missing)
        raise PlotError(f"no run folder {names} under {root}")
    for temp in START_TEMPERATURES:
        print(f"plots: run folder {folders[temp]}")
    return {temp: folders[temp] for temp in START_TEMPERATURES}


# Readers

def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}:{line_number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line_number}: {text} is not finite")
    return value


def read_lines(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    print(f"plots: reading {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotError(f"{path} is empty")
    return lines


def read_rows(path, columns, separator=None, header=True, minimum=2):
    """Rows of numbers under an expected header, every row complete."""
    lines = read_lines(path)
    if header:
        names = [name.strip() for name in lines[0].split(separator)]
        if names != columns:
            raise PlotError(f"{path}: columns {names}, expected {columns}")
        first = 2
        lines = lines[1:]
    else:
        first = 1
    rows = []
    for line_number, line in enumerate(lines, first):
        if not line.strip():
            continue
        fields = line.split(separator)
        if len(fields) != len(columns):
            raise PlotError(f"{path}:{line_number}: {len(fields)} fields, expected {len(columns)}")
        rows.append([number(field, path, line_number) for field in fields])
    if len(rows) < minimum:
        raise PlotError(f"{path}: {len(rows)} rows of data")
    return rows


def check_sweep(rows, path, stop=None, strict=True):
    """The first column must rise and reach the end of the deck's sweep."""
    for previous, row in zip(rows, rows[1:]):
        if row[0] < previous[0] or (strict and row[0] == previous[0]):
            raise PlotError(f"{path}: the first column does not rise at {row[0]:.6e}")
    if stop is not None and rows[-1][0] < stop * (1.0 - 1e-6):
        raise PlotError(f"{path} ends at {rows[-1][0]:.6e}, short of {stop:.6e}")


def read_qref0(path):
    values = {}
    for line_number, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if len(fields) != 2:
            raise PlotError(f"{path}:{line_number}: expected a name and a value")
        values[fields[0]] = number(fields[1], path, line_number)
    if "qref0" not in values:
        raise PlotError(f"{path} has no qref0")
    if values["qref0"] <= 0.0:
        raise PlotError(f"{path}: qref0 {values['qref0']} is not positive")
    return values["qref0"]


def read_inl(path):
    """Windows of one pin capacitance, grouped by current."""
    rows = read_rows(path, INL_COLUMNS, separator=",")
    currents = {}
    for current, count, trimmed, error in rows:
        if current <= 0.0 or count != round(count):
            raise PlotError(f"{path}: row {current:.6e},{count} is not a positive current and a count")
        currents.setdefault(current, []).append((count, trimmed, error))
    sizes = {len(windows) for windows in currents.values()}
    if len(currents) < 2 or len(sizes) != 1:
        raise PlotError(f"{path}: {len(currents)} currents with {sorted(sizes)} windows each")
    return dict(sorted(currents.items()))


def read_pin(path):
    rows = read_rows(path, ["time_s", "pin_v", "vint_v"], header=False)
    check_sweep(rows, path, strict=False)
    return rows


def steady_stretch(rows, path):
    """The last few clock periods of a pin trace, from one rising edge to another."""
    edges = sorted({row[0] for row in rows})
    if len(edges) < PIN_TRACE_PERIODS:
        raise PlotError(f"{path}: {len(edges)} phase edges, where the settle and the window give {PIN_TRACE_PERIODS}")
    period = statistics.median(later - earlier for earlier, later in zip(edges, edges[1:]))
    for earlier, later in zip(edges, edges[1:]):
        if abs(later - earlier - period) > 0.01 * period:
            raise PlotError(f"{path}: phase edges {earlier:.6e} and {later:.6e} are not one period apart")
    start = edges[-1] - (PIN_PERIODS + 0.5) * period
    return [row for row in rows if row[0] >= start], period


# Data

def read_inl_set(model):
    inl_set = {cpin: read_inl(model / f"inl_{cpin}pf.csv") for cpin in INL_CAPACITANCES_PF}
    if len({tuple(currents) for currents in inl_set.values()}) != 1:
        raise PlotError(f"the INL files in {model} hold different currents")
    return inl_set


def load(roots, corner):
    data = {}

    # read the model's linearity in both ranges and its pin traces
    model = run_folder(roots["model_inl"], corner)
    data["qref0"] = read_qref0(model / "model_params.txt")
    data["inl"] = read_inl_set(model)
    data["inl_range1"] = read_inl_set(run_folder(roots["model_inl_range1"], corner))
    data["pin"] = {}
    for cpin in PIN_CAPACITANCES_PF:
        path = model / f"pin_{cpin}pf.txt"
        data["pin"][cpin] = steady_stretch(read_pin(path), path)

    # read the buffer loop gain
    buffer = run_folder(roots["buffer_ac"], corner)
    data["loop"] = {}
    for phase in LOOP_PHASES:
        for cpin in LOOP_CAPACITANCES:
            path = buffer / f"buffer_loop_ph{phase}_{cpin}.txt"
            rows = read_rows(path, LOOP_COLUMNS)
            check_sweep(rows, path, LOOP_STOP_HZ)
            data["loop"][phase, cpin] = rows

    # read the bias start-up
    data["start"] = {}
    for temp, folder in temperature_folders(roots["v2i_start"], corner).items():
        path = folder / "v2i_start_current.txt"
        rows = read_rows(path, START_COLUMNS)
        check_sweep(rows, path, START_STOP_S, strict=False)
        data["start"][temp] = rows
    return data


# Plots

def new_figure(rows=1):
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    axes = figure.subplots(rows, 1, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def save(figure, out, name):
    path = out / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    size = path.stat().st_size
    print(f"plots: wrote {path} ({size / 1024:.0f} kB)")
    if size > SIZE_WARNING:
        print(f"plots: {path} is larger than {SIZE_WARNING // 1024} kB", file=sys.stderr)


def plot_windows(axis, values_by_cpin, label):
    """Each window as a point, the mean of each current as a line."""
    for cpin, currents in values_by_cpin.items():
        colour = COLOURS[cpin]
        xs = [current for current, values in currents.items() for _ in values]
        ys = [value for values in currents.values() for value in values]
        axis.plot(xs, ys, ".", color=colour, markersize=3, alpha=0.45)
        means = [statistics.fmean(values) for values in currents.values()]
        axis.plot(list(currents), means, "-", color=colour, linewidth=1.3, label=f"{cpin} pF")
    axis.set_xscale("log")
    axis.xaxis.set_major_formatter(EngFormatter(places=0))
    axis.set_xlabel("Sensor current (A)")
    axis.set_ylabel(label)
    axis.grid(True, which="both", linewidth=0.4, alpha=0.5)


def plot_inl(inl_set, out, name):
    figure, (axis,) = new_figure()
    errors = {cpin: {current: [window[2] for window in windows] for current, windows in currents.items()}
              for cpin, currents in inl_set.items()}
    plot_windows(axis, errors, "INL after two-point trim (%FS)")
    for sign in (1, -1):
        axis.axhline(sign * INL_LIMIT_PCT, color="0.3", linestyle="--", linewidth=1.0,
                     label=f"limit {INL_LIMIT_PCT} %FS" if sign > 0 else None)
    axis.legend(fontsize=8, loc="lower left")
    save(figure, out, name)


def plot_count_error(data, out):
    figure, (axis,) = new_figure()
    errors = {}
    for cpin, currents in data["inl"].items():
        errors[cpin] = {}
        full_scale = max(currents) * WINDOW_S / data["qref0"]
        for current, windows in currents.items():
            ideal = current * WINDOW_S / data["qref0"]
            errors[cpin][current] = [(window[0] - ideal) / full_scale * 100.0 for window in windows]
    plot_windows(axis, errors, "Untrimmed count error (%FS)")
    axis.axhline(0.0, color="0.3", linewidth=0.8)
    axis.legend(fontsize=8)
    save(figure, out, "plot_count_error.png")


def plot_pin(data, out):
    figure, (axis,) = new_figure()
    for cpin, (stretch, period) in data["pin"].items():
        print(f"plots: pin trace at {cpin} pF from {stretch[0][0] * 1e6:.3f} us, period {period * 1e9:.1f} ns")
        axis.plot([row[0] * 1e6 for row in stretch], [row[1] for row in stretch], "-",
                  color=COLOURS[cpin], linewidth=1.1, label=f"{cpin} pF")
    axis.set_xlabel("Time (µs)")
    axis.set_ylabel("Pin voltage (V)")
    axis.grid(True, linewidth=0.4, alpha=0.5)
    axis.legend(fontsize=8)
    save(figure, out, "plot_pin.png")


def plot_buffer_loop(data, out):
    figure, (magnitude, phase_axis) = new_figure(rows=2)

    # the deck's phase 0 holds take low, which the documents call phase 1
    styles = {0: ("--", "phase 1 (restore)"), 1: ("-", "phase 2 (pin)")}
    for (phase, cpin), rows in data["loop"].items():
        colour = COLOURS[int(cpin.rstrip("p"))]
        style = styles[phase][0]
        frequencies = [row[0] for row in rows]
        magnitude.plot(frequencies, [row[1] for row in rows], style, color=colour, linewidth=1.0)
        phase_axis.plot(frequencies, [row[2] for row in rows], style, color=colour, linewidth=1.0)

    # label by colour and by line style
    handles = [Line2D([], [], color=COLOURS[int(cpin.rstrip("p"))], label=f"{cpin[:-1]} pF")
               for cpin in LOOP_CAPACITANCES]
    handles += [Line2D([], [], color="0.3", linestyle=style, label=label) for style, label in styles.values()]
    magnitude.legend(handles=handles, fontsize=7, ncol=2, loc="lower left")

    magnitude.axhline(0.0, color="0.3", linewidth=0.8)
    magnitude.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.set_xscale("log")
    phase_axis.xaxis.set_major_formatter(EngFormatter(places=0))
    for axis in (magnitude, phase_axis):
        axis.grid(True, which="major", linewidth=0.4, alpha=0.5)
    save(figure, out, "plot_buffer_loop.png")


def plot_v2i_start(data, out):
    figure, (axis,) = new_figure()
    colours = {START_TEMPERATURES[0]: "tab:blue", START_TEMPERATURES[1]: "tab:red"}
    for temp, rows in data["start"].items():
        stretch = [row for row in rows if row[0] <= ENABLE_S + START_LIMIT_US * 1e-6]
        axis.plot([(row[0] - ENABLE_S) * 1e6 for row in stretch], [row[1] * 1e6 for row in stretch], "-",
                  color=colours[temp], linewidth=1.1, label=f"{temp} °C")
    axis.axvline(START_LIMIT_US, color="0.3", linestyle="--", linewidth=1.0, label=f"limit {START_LIMIT_US:g} µs")
    axis.set_xlabel("Time from enable (µs)")
    axis.set_ylabel("V2I bias current (µA)")
    axis.grid(True, linewidth=0.4, alpha=0.5)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, out, "plot_v2i_start.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the benches' output.")
    parser.add_argument("runs", nargs="*", default=[DEFAULT_RUNS],
                        help=f"folders of bench runs, BENCH/CORNER below each (default {DEFAULT_RUNS})")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc", type=pathlib.Path)
    args = parser.parse_args()

    # read everything before drawing anything
    try:
        roots = bench_roots(args.runs)
        data = load(roots, args.corner)
    except (PlotError, OSError, UnicodeDecodeError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1

    # draw every plot
    try:
        plot_inl(data["inl"], args.out, "plot_inl.png")
        plot_inl(data["inl_range1"], args.out, "plot_inl_range1.png")
        plot_count_error(data, args.out)
        plot_pin(data, args.out)
        plot_buffer_loop(data, args.out)
        plot_v2i_start(data, args.out)
    except (PlotError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    print("plots: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
