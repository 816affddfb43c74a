# Model linearity after a two-point trim
import concurrent.futures
import pathlib
import sys

import extract
import inl
import loop

PIN_CAPACITANCES = [10e-12, 20e-12, 40e-12]
CURRENTS = inl.log_currents(10e-9, 5e-6, 30)
PHASES = 8
TRIM_WINDOWS = 16
WINDOW = 4000


def currents_for(range_sel):
    """Currents of range 0, or a quarter of each in range 1."""
    return [current / extract.current_ratio(range_sel) for current in CURRENTS]


def jobs_for(cpin, currents, range_sel):
    """Trim windows at both ends first, then every current at each seeded phase."""
    jobs = []
    seed = 1
    for current in (currents[0], currents[-1]):
        for _ in range(TRIM_WINDOWS):
            jobs.append((cpin + extract.WIRE, extract.rsens_for(current), WINDOW, seed, range_sel))
            seed += 1
    for current in currents:
        for _ in range(PHASES):
            jobs.append((cpin + extract.WIRE, extract.rsens_for(current), WINDOW, seed, range_sel))
            seed += 1
    return jobs


def judge(records, cpin, currents, workdir):
    """Worst window and worst phase average of one pin capacitance, written out for the datasheet."""
    trim_low = [r["count"] for r in records[:TRIM_WINDOWS]]
    trim_high = [r["count"] for r in records[TRIM_WINDOWS:2 * TRIM_WINDOWS]]
    offset, gain = inl.trim(trim_low, trim_high, currents[0], currents[-1])
    windows = [(extract.current_for(r["rsens"]), r["count"])
               for r in records[2 * TRIM_WINDOWS:]]
    rows = inl.inl_table(windows, offset, gain, currents[-1])
    with open(pathlib.Path(workdir) / f"inl_{cpin * 1e12:.0f}pf.csv", "w") as handle:
        handle.write("current_a,count,trimmed_count,error_pct_fs\n")
        for current, count, expected, error in rows:
            handle.write(f"{current:.6e},{count},{expected:.4f},{error:.5f}\n")
    averaged = inl.inl_table(inl.phase_means(windows), offset, gain, currents[-1])
    return abs(inl.worst(rows)[3]), abs(inl.worst(averaged)[3])


def main(arguments=()):
    try:
        workdir, header, netlist = extract.corner_environment()
        range_sel = extract.range_from_arguments(arguments)
        currents = currents_for(range_sel)
        params_path = extract.save_parameters(workdir, extract.extract(workdir, header, netlist, range_sel))

        # run the pin capacitances side by side when there are cores to spare
        workers = len(PIN_CAPACITANCES) if extract.spare_cores() else 1
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            runs = {cpin: pool.submit(loop.run, params_path, jobs_for(cpin, currents, range_sel), workdir,
                                      f"inl_{cpin * 1e12:.0f}pf")
                    for cpin in PIN_CAPACITANCES}
            records_by_cpin = {cpin: run.result() for cpin, run in runs.items()}

        results, averages = {}, {}
        for cpin, records in records_by_cpin.items():
            results[cpin], averages[cpin] = judge(records, cpin, currents, workdir)
            print(f"model_inl: {cpin * 1e12:.0f} pF gives {results[cpin]:.4f} %FS, "
                  f"{averages[cpin]:.4f} %FS averaged over the phases", flush=True)
    except (extract.ExtractionError, loop.ModelError, inl.InlError, OSError) as error:
        print(f"model_inl: {error}", file=sys.stderr)
        return 1

    # trace the pin at full scale for the datasheet
    try:
        for cpin in (PIN_CAPACITANCES[0], PIN_CAPACITANCES[-1]):
            name = f"pin_{cpin * 1e12:.0f}pf"
            job = (cpin + extract.WIRE, extract.rsens_for(currents[-1]), 64, 0, range_sel)
            loop.run(params_path, [job], workdir, name, trace=(1, pathlib.Path(workdir) / f"{name}.txt"))
    except (loop.ModelError, OSError) as error:
        print(f"model_inl: {error}", file=sys.stderr)
        return 1

    for cpin, value in results.items():
        print(f"inl_{cpin * 1e12:.0f}pf_pct = {value:.4f}")
    print(f"inl_pct = {max(results.values()):.4f}")
    for cpin, value in averages.items():
        print(f"inl_avg_{cpin * 1e12:.0f}pf_pct = {value:.4f}")
    print(f"inl_avg_pct = {max(averages.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
