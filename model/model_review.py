# Model runs of the design review at 10, 20 and 40 pF
import pathlib
import sys

import extract
import loop

PIN_CAPACITANCES = [10e-12, 20e-12, 40e-12]
# currents of range 0, a quarter of each in range 1
WAKE_CURRENTS = [0.5e-6, 1e-6, 2e-6, 4e-6, 5e-6]
WAKE_WINDOW = 64


def read_trace(path):
    """Edge samples (time, pin) of a model trace, two lines at a draw."""
    samples = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        parts = line.split()
        try:
            samples.append((float(parts[0]), float(parts[1])))
        except (IndexError, ValueError):
            raise extract.ExtractionError(f"{path}: line {number} is not a trace sample") from None
    return samples


def pin_statistics(samples, start):
    """Time average and peak-to-peak of the pin from its edge samples after start.
    Between edges the pin ramps, so each period is averaged as a trapezoid from the
    value after the draw (or the undrawn value) to the next edge's value before its draw."""
    edges = {}
    for time, value in samples:
        if time >= start:
            edges.setdefault(time, []).append(value)
    times = sorted(edges)
    if len(times) < 16:
        raise extract.ExtractionError(f"trace holds {len(times)} edges after {start * 1e6:.1f} us")
    area = 0.0
    for this, following in zip(times, times[1:]):
        area += (edges[this][-1] + edges[following][0]) / 2.0 * (following - this)
    values = [value for time in times for value in edges[time]]
    return area / (times[-1] - times[0]), max(values) - min(values)


def main():
    try:
        workdir, header, netlist = extract.corner_environment()
        range_sel = extract.range_from_environment()
        ratio = extract.current_ratio(range_sel)
        params_path = extract.save_parameters(workdir, extract.extract(workdir, header, netlist, range_sel))

        # pin average and swing at full scale (R0)
        figures = {}
        for cpin in PIN_CAPACITANCES:
            name = f"pin_{cpin * 1e12:.0f}pf"
            trace = pathlib.Path(workdir) / f"{name}.txt"
            job = (cpin + extract.WIRE, extract.rsens_for(extract.full_scale_for(range_sel)), 256, 0, range_sel)
            loop.run(params_path, [job], workdir, name, trace=(1, trace))
            average, swing = pin_statistics(read_trace(trace), 30e-6)
            figures[f"pin_dev_{cpin * 1e12:.0f}pf_mv"] = (average - extract.VREFLO) * 1e3
            figures[f"pin_pp_{cpin * 1e12:.0f}pf_mv"] = swing * 1e3

        # first window against the next three (R5)
        # The model is deterministic and the window length changes only the counting, so the
        # first four windows of one wake are a window of 64 cycles and one of 256.
        worst = 0.0
        for cpin in PIN_CAPACITANCES:
            jobs = []
            for current in WAKE_CURRENTS:
                rsens = extract.rsens_for(current / ratio)
                jobs.append((cpin + extract.WIRE, rsens, WAKE_WINDOW, 0, range_sel))
                jobs.append((cpin + extract.WIRE, rsens, 4 * WAKE_WINDOW, 0, range_sel))
            records = loop.run(params_path, jobs, workdir, f"wake_{cpin * 1e12:.0f}pf")
            for first, four in zip(records[0::2], records[1::2]):
                deviation = abs(first["count"] - (four["count"] - first["count"]) / 3.0)
                current = extract.current_for(first["rsens"])
                print(f"model_review: {cpin * 1e12:.0f} pF, {current * 1e6:.3g} uA: first window "
                      f"{first['count']}, next three {four['count'] - first['count']}, deviation {deviation:.2f}")
                worst = max(worst, deviation)
        figures["first_dn_worst"] = worst
    except (extract.ExtractionError, loop.ModelError, OSError) as error:
        print(f"model_review: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
