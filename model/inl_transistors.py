# Model counts against the transistor loop over long windows
import os
import pathlib
import signal
import subprocess
import sys
import time

import extract
import loop

CPIN = 10e-12
# currents of range 0, a quarter of each in range 1
CURRENTS = "10n 1.25u 2.5u 5u"
WINDOW = 4000
PERIOD = 250e-9
# 14.5 us of wake after the clock edge at 500 ns, where the controller takes en
FIRST_WINDOW_START = 15e-6
# 5 uA at 1.6 pC a decision and 4 MHz, as 1.25 uA at 0.4 pC in range 1
FULL_SCALE_PER_CYCLE = 5e-6 * PERIOD / 1.6e-12
MISS_COUNTS = 2
NGSPICE = ["ngspice", "-b"]
DECK = extract.DECKS / "loop_long.sp"


class LoopError(Exception):
    pass


def currents_from(text, range_sel):
    """Currents in amperes from a list such as '10n 1.25u', up to 1.2 times the range's full scale."""
    try:
        currents = [extract.spice_number(word) for word in text.split()]
    except extract.ExtractionError as error:
        raise LoopError(f"currents {text!r}: {error}") from None
    if not currents:
        raise LoopError("no currents given")
    highest = 1.2 * extract.full_scale_for(range_sel)
    for current in currents:
        if not 1e-9 <= current <= highest:
            raise LoopError(f"current of {current:.3g} A lies outside 1 nA to {highest * 1e6:.3g} uA "
                            f"of range {range_sel}")
    if len({label(current) for current in currents}) != len(currents):
        raise LoopError(f"currents {text!r} repeat to the nearest pA")
    return currents


def default_currents(range_sel):
    return [current / extract.current_ratio(range_sel) for current in currents_from(CURRENTS, 0)]


def window_from(text):
    try:
        window = int(text)
    except ValueError:
        raise LoopError(f"window {text!r} is not a whole number of cycles") from None
    if not 1 <= window <= 65535:
        raise LoopError(f"window of {window} cycles lies outside 1 to 65535")
    return window


def label(current):
    """Name of a current in figures and folders, in pA where nA would round it."""
    nanoamperes = current * 1e9
    if abs(nanoamperes - round(nanoamperes)) < 1e-6:
        return f"{round(nanoamperes)}na"
    return f"{current * 1e12:.0f}pa"


def write_deck(workdir, current, window, header, netlist, range_sel):
    """Write the run folder of one current: its deck and the ngspice start-up file."""
    workdir.mkdir(parents=True, exist_ok=True)
    extract.prepare_folder(workdir)
    title, body = extract.compose(DECK, header, netlist, range_sel).split("\n", 1)
    params = f".param rsens={extract.rsens_for(current):.6e} cpin={CPIN:.6e} window={window}"
    deck = workdir / "loop_long.sp"
    deck.write_text(f"{title}\n{params}\n{body}")
    return deck


def check_log(name, log):
    try:
        extract.check_log(name, log)
    except extract.ExtractionError as error:
        raise LoopError(str(error)) from None
    for line in log.splitlines():
        if "failed!" in line.lower():
            raise LoopError(f"{name}: {line.strip()}")


def decode_count(volts, name):
    """The chip's count output gives 1 mV a count, from 0 to 65.535 V."""
    scaled = volts * 1000.0
    count = round(scaled)
    if abs(scaled - count) > 0.05:
        raise LoopError(f"{name}: count output of {volts:.6g} V is not a whole count")
    if not 0 <= count <= 65535:
        raise LoopError(f"{name}: count output of {volts:.6g} V lies outside 16 bits")
    return count


def count_from_log(log, window, name):
    """Count of the first complete window from one loop run's log."""
    check_log(name, log)
    try:
        values = extract.figures(log)
        t_done = extract.need(values, "t_done", name)
        t_ready = extract.need(values, "t_ready", name)
        ready = extract.need(values, "ready_v", name)
        count = decode_count(extract.need(values, "count_v", name), name)
        late = decode_count(extract.need(values, "count_late_v", name), name)
    except extract.ExtractionError as error:
        raise LoopError(str(error)) from None

    # check that the deck ran this window and that ready rose at its end
    expected = FIRST_WINDOW_START + window * PERIOD
    if abs(t_done - expected) > 10e-9:
        raise LoopError(f"{name}: the deck ends its window at {t_done * 1e6:.3f} us, not {expected * 1e6:.3f} us")
    if abs(t_ready - expected) > PERIOD / 2:
        raise LoopError(f"{name}: ready rose at {t_ready * 1e6:.3f} us, not at the end of the first window "
                        f"({expected * 1e6:.3f} us)")
    if ready < 0.9:
        raise LoopError(f"{name}: ready is {ready:.3f} V when the count is read")
    if late != count:
        raise LoopError(f"{name}: count moved from {count} to {late} after the window")
    if count > window:
        raise LoopError(f"{name}: {count} decisions in {window} cycles")
    return count


def run_loops(currents, window, workdir, header, netlist, range_sel, timeout):
    """Run every current's loop at once, one ngspice each, and return their counts.
    The first failure stops the other runs."""
    runs = {}
    try:
        for current in currents:
            folder = pathlib.Path(workdir) / f"loop_{label(current)}"
            deck = write_deck(folder, current, window, header, netlist, range_sel)
            log = open(folder / "loop_long.log", "w")
            print(f"inl_transistors: starting {label(current)} in {folder}", flush=True)
            process = subprocess.Popen(NGSPICE + [deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            runs[current] = (process, log, folder)

        # wait for every run
        start = time.monotonic()
        counts = {}
        while True:
            for current, (process, log, folder) in runs.items():
                if current in counts or process.poll() is None:
                    continue
                log.close()
                name = f"loop_{label(current)}"
                if process.returncode != 0:
                    raise LoopError(f"{name}: ngspice exited with {process.returncode}, see {folder}/loop_long.log")
                counts[current] = count_from_log((folder / "loop_long.log").read_text(), window, name)
                minutes = (time.monotonic() - start) / 60
                print(f"inl_transistors: {label(current)} counted {counts[current]} after {minutes:.1f} min",
                      flush=True)
            if len(counts) == len(runs):
                return counts
            if time.monotonic() - start > timeout:
                raise LoopError(f"the loop runs took over {timeout / 60:.0f} min")
            time.sleep(1.0)
    finally:
        for process, log, _ in runs.values():
            if process.poll() is None:
                process.terminate()
                try:
                    process.wait(timeout=30)
                except subprocess.TimeoutExpired:
                    process.kill()
                    process.wait()
            log.close()


def difference_table(currents, transistor_counts, model_counts):
    """Rows of current, transistor count, model count and the model's count less the transistors'."""
    rows = []
    for current in currents:
        if current not in transistor_counts or current not in model_counts:
            raise LoopError(f"no pair of counts at {label(current)}")
        rows.append((current, transistor_counts[current], model_counts[current],
                     model_counts[current] - transistor_counts[current]))
    return rows


def worst(rows):
    """Row of the largest difference in magnitude, the first of equals."""
    if not rows:
        raise LoopError("no rows")
    return max(rows, key=lambda row: abs(row[3]))


def percent_of_full_scale(counts, window):
    return 100.0 * counts / (FULL_SCALE_PER_CYCLE * window)


def report(rows, window, range_sel, workdir):
    with open(pathlib.Path(workdir) / "inl_transistors.csv", "w") as handle:
        handle.write("current_a,n_transistor,n_model,dn\n")
        for current, transistor, model, difference in rows:
            handle.write(f"{current:.6e},{transistor},{model},{difference}\n")

    print(f"inl_transistors: {window} cycles at {CPIN * 1e12:.0f} pF in range {range_sel}, "
          f"dn is the model's count less the transistors'")
    print(f"{'current':>10} {'transistors':>12} {'model':>8} {'dn':>5}")
    for current, transistor, model, difference in rows:
        print(f"{current * 1e9:7.1f} nA {transistor:12d} {model:8d} {difference:5d}")
    for current, transistor, model, difference in rows:
        print(f"n_transistor_{label(current)} = {transistor}")
        print(f"n_model_{label(current)} = {model}")
        print(f"dn_{label(current)} = {difference}")
    worst_row = worst(rows)
    print(f"dn_worst = {worst_row[3]}")
    print(f"dn_worst_pct_fs = {percent_of_full_scale(worst_row[3], window):.4f}")
    verdict = "over" if abs(worst_row[3]) > MISS_COUNTS else "within"
    print(f"inl_transistors: worst difference {worst_row[3]} counts at {label(worst_row[0])}, "
          f"{verdict} {MISS_COUNTS} counts")


def stop(signum, frame):
    sys.exit(128 + signum)


def main():
    # Stop the loop runs on SIGTERM too, so that a time-out of the bench leaves no ngspice running.
    signal.signal(signal.SIGTERM, stop)
    try:
        workdir, header, netlist = extract.corner_environment()
        range_sel = extract.range_from_environment()
        window = window_from(os.environ.get("INL_WINDOW", str(WINDOW)))
        text = os.environ.get("INL_CURRENTS", "")
        currents = currents_from(text, range_sel) if text.strip() else default_currents(range_sel)
        timeout = 60 * max(30.0, 270.0 * window / WINDOW)

        # extract the model first, because a failure there costs minutes rather than the loop runs
        params_path = extract.save_parameters(workdir, extract.extract(workdir, header, netlist, range_sel))

        transistor_counts = run_loops(currents, window, workdir, header, netlist, range_sel, timeout)

        # run the model on the same windows, from the unshifted wake
        jobs = [(CPIN + extract.WIRE, extract.rsens_for(current), window, 0, range_sel) for current in currents]
        records = loop.run(params_path, jobs, workdir, "inl_transistors")
        model_counts = dict(zip(currents, (record["count"] for record in records)))

        rows = difference_table(currents, transistor_counts, model_counts)
    except (LoopError, extract.ExtractionError, loop.ModelError, OSError) as error:
        print(f"inl_transistors: {error}", file=sys.stderr)
        return 1

    report(rows, window, range_sel, workdir)
    return 0


if __name__ == "__main__":
    sys.exit(main())
