# Model count against the transistor loop at 4.0 uA
import concurrent.futures
import os
import sys

import extract
import loop

# 4.0 uA from 1.8 V with the pin at 0.35 V, 256 cycles, 20 pF and the wire estimate
# In range 1 the deck's sensor resistance is four times this, for 1.0 uA.
RSENS = 362.5e3
CPIN = 20.15e-12
WINDOW = 256


def main():
    try:
        workdir, header, netlist = extract.corner_environment()
        range_sel = extract.range_from_environment()

        # run the transistor loop beside the block runs when the machine has a core to spare
        # Side by side on a busy machine, every other run slowed down more than this one gained.
        if os.getloadavg()[0] < (os.cpu_count() or 1) - 2:
            with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
                loop_run = pool.submit(extract.run_deck, "loop_4u", workdir, header, netlist, range_sel)
                params = extract.extract(workdir, header, netlist, range_sel)
                log = loop_run.result()
        else:
            params = extract.extract(workdir, header, netlist, range_sel)
            log = extract.run_deck("loop_4u", workdir, header, netlist, range_sel)
        params_path = extract.save_parameters(workdir, params)
        n_transistor = extract.need(extract.figures(log), "n_transistor", "loop_4u")

        # run the model on the same window
        rsens = RSENS * extract.current_ratio(range_sel)
        records = loop.run(params_path, [(CPIN, rsens, WINDOW, 0, range_sel)], workdir, "agree")
        n_model = records[0]["count"]
    except (extract.ExtractionError, loop.ModelError, OSError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1

    print(f"n_transistor = {n_transistor:.0f}")
    print(f"n_model = {n_model}")
    print(f"dn = {n_model - n_transistor:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
