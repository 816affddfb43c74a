#!/usr/bin/env python3
# Block benches at the corner crossings

import argparse
import hashlib
import json
import re
import shutil
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

CONFIG = "sweeps/crossings.toml"
SIGNOFF_BUILD = Path("build/signoff")
WATCHED = ("analog", "benches", "signoff", CONFIG)

ROW_LINE = re.compile(
    r"^row (?P<name>\S+), (?P<verdict>met|missed)(?: on the \w+)?: "
    r"(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>.*)$")


def load_config(path, seen=None):
    """Read a configuration and every file that it includes."""
    seen = seen if seen is not None else set()
    path = Path(path)
    if path in seen:
        return {"corner": [], "spec": []}
    seen.add(path)
    data = tomllib.loads(path.read_text())
    merged = {"corner": list(data.get("corner", [])), "spec": list(data.get("spec", []))}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        inner = load_config(included, seen)
        merged["corner"] += inner["corner"]
        merged["spec"] += inner["spec"]
    return merged


def expected_rows(config, bench, corner):
    """Rows that signoff sim judges for this bench at this corner without samples."""
    rows = []
    for spec in config["spec"]:
        if spec["figure"].split(".")[0] != bench or spec.get("samples"):
            continue
        if "corners" in spec and corner not in spec["corners"]:
            continue
        rows.append(spec)
    return rows


def limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    if "min" in spec:
        return f"at least {spec['min']}{unit}"
    return f"at most {spec['max']}{unit}"


def run_one(signoff, out, bench, corner):
    """Run one bench at one corner and keep its output, deck and ngspice log."""
    command = [signoff, "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]

    # drop what an earlier run of this pair left
    runs = out / "runs"
    for folder in runs.glob(f"{bench}.{corner}*"):
        if folder.name == f"{bench}.{corner}" or folder.name.startswith(f"{bench}.{corner}_"):
            shutil.rmtree(folder)
    (out / f"{bench}.{corner}.status").unlink(missing_ok=True)

    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    tree = tree_digest()
    commit, changed = git_state()
    start = time.monotonic()
    with open(out / f"{bench}.{corner}.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    status = {"command": " ".join(command), "returncode": result.returncode, "seconds": round(seconds, 1),
              "started": started, "tree": tree, "commit": commit, "changed": changed}
    (out / f"{bench}.{corner}.status").write_text(json.dumps(status) + "\n")

    # copy the decks now, because signoff empties its run folder on every call
    for folder in sorted((SIGNOFF_BUILD / f"crossings.sim.{bench}" / "spec" / bench).glob(f"{corner}*")):
        if folder.name != corner and not folder.name.startswith(corner + "_"):
            continue
        target = runs / f"{bench}.{folder.name}"
        target.mkdir(parents=True, exist_ok=True)
        for name in ("run.sp", "run.log", "cells.spice"):
            if (folder / name).exists():
                shutil.copy(folder / name, target / name)
    return status


def check_header(out, bench, corner):
    """Compare the header of every copied deck with the corner definition."""
    problems = []
    stem = f"{bench}.{corner['name']}"
    decks = [deck for deck in sorted((out / "runs").glob(f"{stem}*/run.sp"))
             if deck.parent.name == stem or deck.parent.name.startswith(stem + "_")]
    if not decks:
        return ["no run.sp was kept"], []
    headers = []
    for deck in decks:
        text = deck.read_text()
        first = text.splitlines()[0]
        headers.append((deck, first))
        if f"parameters_fet_{corner['process']}.spice" not in text:
            problems.append(f"{deck} does not load the {corner['process']} transistor parameters")
        if "res" in corner and f"rescap/res_{corner['res']}__cap_{corner['cap']}.spice" not in text:
            problems.append(f"{deck} does not load res {corner['res']}, cap {corner['cap']}")
        if f".param vdd={corner['vdd']:g}\n" not in text:
            problems.append(f"{deck} does not set vdd to {corner['vdd']:g}")

        # an 'at' sweep of temperature replaces the corner's own
        suffix = deck.parent.name[len(stem):]
        temp = re.search(r"_temp_(-?[0-9.]+)", suffix)
        wanted = float(temp.group(1)) if temp else corner["temp"]
        if not re.search(rf"^\.temp {wanted:g}$", text, re.M):
            problems.append(f"{deck} does not run at {wanted:g} C")
    return problems, headers


def parse_log(path):
    figures, rows, schematics = None, {}, None
    for line in path.read_text().splitlines():
        match = ROW_LINE.match(line)
        trailer = re.search(r"Schematic of ([^;]+);", line)
        if match:
            rows[match["name"]] = match.groupdict()
        elif trailer:
            schematics = trailer.group(1)
        elif figures is None and re.match(r"^\S+ \S+( \S+=\S+)?: \S+=", line):
            figures = line
    return figures, rows, schematics


def git_state():
    def git(*arguments):
        return subprocess.run(["git", *arguments], capture_output=True, text=True).stdout.rstrip()
    commit = git("log", "-1", "--format=%h (%s)")
    changed = [line[3:] for line in git("status", "--porcelain", "--", *WATCHED).splitlines()]
    return commit, changed


def tree_digest():
    """Digest of every netlist, deck and configuration that a run reads."""
    digest = hashlib.sha1()
    for top in WATCHED:
        for path in sorted([Path(top)] if Path(top).is_file() else Path(top).rglob("*")):
            if path.is_file():
                digest.update(str(path).encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()[:12]


def cell(result):
    if result is None:
        return "not run"
    if result.get("crash"):
        return "**no figure**"
    try:
        value = f"{float(result['value']):.4g}"
    except ValueError:
        value = result["value"]
    return value if result["verdict"] == "met" else f"**{value} missed**"


def write_table(path, config, benches, corners, results, problems, seconds, started, moved, state, netlists):
    commit, changed = state
    lines = [
        ".. Generated by sweeps/crossings.py (make crossings) from build/crossings/*.log.",
        ".. Do not edit by hand. Run make crossings again instead.",
        "",
        f"These figures come from ``make crossings`` on the working tree of {started} "
        f"after commit {commit}.",
    ]
    if changed:
        lines.append("The working tree differed from that commit in " +
                     ", ".join(f"``{name}``" for name in changed) + ".")
    if moved:
        lines.append("The netlists or decks changed while the runs were in progress, "
                     "so the figures below do not all come from one state of the tree.")
    lines.append(f"The {len(benches) * len(corners)} runs took {seconds / 60:.1f} min, one ngspice at a time.")
    lines.append("")

    # figures against the rows' limits
    lines += [
        ".. list-table:: Rows of the block benches at the crossings",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Figure",
        "     - Limit",
    ]
    lines += [f"     - {name}" for name in corners]
    for bench in benches:
        names = {spec["name"] for corner in corners for spec in expected_rows(config, bench, corner)}
        for spec in [spec for spec in config["spec"] if spec["name"] in names]:
            lines.append(f"   * - ``{spec['name']}``")
            lines.append(f"     - ``{spec['figure']}``")
            lines.append(f"     - {limit_text(spec)}")
            for corner in corners:
                lines.append(f"     - {cell(results.get((bench, corner, spec['name'])))}")
    lines.append("")

    # name the cells that ran from their schematics
    lines += ["Each bench simulated these cells from their schematics and any other cell "
              "from its layout:", ""]
    for bench in benches:
        kinds = netlists.get(bench, {})
        if len(kinds) == 1:
            lines.append(f"* ``{bench}``: {next(iter(kinds))}")
        else:
            lines.append(f"* ``{bench}``: " + ", or ".join(
                f"{cells} (at {', '.join(at)})" for cells, at in kinds.items()))
    lines.append("")

    # plain sentences for what was missed or did not run
    missed = [(key, result) for key, result in results.items() if result.get("verdict") == "missed"]
    if missed:
        lines.append("Rows missed:")
        lines.append("")
        for (bench, corner, name), result in missed:
            unit = f" {result['unit']}" if result.get("unit") else ""
            lines.append(f"* ``{name}`` is missed at ``{corner}``, where ``{bench}`` gives "
                         f"{float(result['value']):.4g}{unit} against {result['limit']}{unit}.")
        lines.append("")
    else:
        lines += ["Every row is met at every crossing.", ""]
    if problems:
        lines.append("Runs that did not complete or did not run at their corner:")
        lines.append("")
        lines += [f"* {problem}" for problem in problems]
        lines.append("")

    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings_table.rst")
    parser.add_argument("--table-only", action="store_true", help="tabulate the kept logs without running")
    options = parser.parse_args()
    benches = options.benches.split()
    corners = options.corners.split()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    config = load_config(CONFIG)
    definitions = {corner["name"]: corner for corner in config["corner"]}

    # check the corner list
    unknown = [name for name in corners if name not in definitions]
    if unknown:
        sys.exit(f"crossings: no such corner in {CONFIG}: {' '.join(unknown)}")

    # run every bench at every crossing, one at a time
    if not options.table_only:
        for bench in benches:
            for corner in corners:
                print(f"crossings: {bench} at {corner}", end="", flush=True)
                status = run_one(options.signoff, out, bench, corner)
                print(f", exit {status['returncode']} after {status['seconds']:.0f} s", flush=True)

    # read every run back
    results, problems, seconds, starts, trees, states, netlists = {}, [], 0.0, [], set(), [], {}
    for bench in benches:
        for corner in corners:
            log = out / f"{bench}.{corner}.log"
            status_file = out / f"{bench}.{corner}.status"
            if not log.exists() or not status_file.exists():
                problems.append(f"``{bench}`` at ``{corner}`` has no log.")
                continue
            status = json.loads(status_file.read_text())
            seconds += status["seconds"]
            starts.append(status["started"])
            trees.add(status["tree"])
            states.append((status["started"], status["commit"], status["changed"]))
            figures, rows, schematics = parse_log(log)
            netlists.setdefault(bench, {}).setdefault(schematics or "none", []).append(corner)
            wanted = expected_rows(config, bench, corner)
            for spec in wanted:
                results[(bench, corner, spec["name"])] = rows.get(spec["name"], {"crash": True})
            absent = [spec["name"] for spec in wanted if spec["name"] not in rows]
            any_missed = any(row["verdict"] == "missed" for row in rows.values())
            if figures is None or absent or status["returncode"] not in (0, 1) \
                    or (status["returncode"] == 1) != any_missed:
                problems.append(f"``{bench}`` at ``{corner}`` did not complete (exit status "
                                f"{status['returncode']}, rows without a figure: {', '.join(absent) or 'none'}); "
                                f"its output is in ``{log}``.")
            header_problems, headers = check_header(out, bench, definitions[corner])
            problems += [f"``{bench}`` at ``{corner}``: {problem}." for problem in header_problems]
            for deck, first in headers:
                print(f"crossings: {deck.parent.name} {first}")

    started = min(starts) if starts else "an unknown date"
    if len(trees) > 1:
        print("crossings: WARNING the netlists or decks changed while the runs were in progress")
    state = min(states)[1:] if states else ("unknown", [])
    write_table(options.table, config, benches, corners, results, problems, seconds, started, len(trees) > 1, state,
                netlists)
    print(f"crossings: table written to {options.table}, {seconds / 60:.1f} min of runs")
    for problem in problems:
        print(f"crossings: FAILED {problem}")
    missed = sum(1 for result in results.values() if result.get("verdict") == "missed")
    print(f"crossings: {missed} row(s) missed, {len(problems)} run problem(s)")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
