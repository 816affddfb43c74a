# Model count against the transistor loop at 4.0 uA
import concurrent.futures
import sys

import extract
import loop

# 4.0 uA from 1.8 V with the pin at 0.35 V, 256 cycles, 20 pF and the wire estimate
# In range 1 the deck's sensor resistance is four times this, for 1.0 uA.
RSENS = 362.5e3
CPIN = 20.15e-12
WINDOW = 256

# The range 1 count ratio is taken from this run, so range 1 converts 1.0 and 0.5 uA side by side
# in the loop_count deck and saves a run of its own.
TRANSISTOR_DECKS = {0: ("loop_4u", None, "n_transistor"),
                    1: ("loop_count", extract.ROOT / "benches" / "loop_count.sp", "n4")}


def main(arguments=()):
    try:
        workdir, header, netlist = extract.corner_environment()
        range_sel = extract.range_from_arguments(arguments)
        name, deck_path, count = TRANSISTOR_DECKS[range_sel]

        # run the transistor loop beside the block runs when the machine has a core to spare
        if extract.spare_cores():
            extract.prepare_folder(workdir)
            with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
                loop_run = pool.submit(extract.run_deck, name, workdir, header, netlist, range_sel, deck_path)
                params = extract.extract(workdir, header, netlist, range_sel)
                log = loop_run.result()
        else:
            params = extract.extract(workdir, header, netlist, range_sel)
            log = extract.run_deck(name, workdir, header, netlist, range_sel, deck_path)
        params_path = extract.save_parameters(workdir, params)
        values = extract.figures(log)
        n_transistor = extract.need(values, count, name)
        ratio = extract.need(values, "ratio", name) if range_sel == 1 else None

        # run the model on the same window
        rsens = RSENS * extract.current_ratio(range_sel)
        records = loop.run(params_path, [(CPIN, rsens, WINDOW, 0, range_sel)], workdir, "agree")
        n_model = records[0]["count"]
    except (extract.ExtractionError, loop.ModelError, OSError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1

    if ratio is not None:
        print(f"ratio = {ratio:.4f}")
    print(f"n_transistor = {n_transistor:.0f}")
    print(f"n_model = {n_model}")
    print(f"dn = {n_model - n_transistor:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
