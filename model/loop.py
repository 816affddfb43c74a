# Model runs in Icarus
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "model" / "insigma_run.vvp"
WINDOW = re.compile(r"^window cpin=(\S+) rsens=(\S+) window=(\d+) seed=(\d+) range=(\d+) count=(\d+)$")


class ModelError(Exception):
    pass


def run(params_path, jobs, workdir, name, trace=None):
    """Run the model on (cpin, rsens, window, seed, range) jobs and return one record per window.
    With trace = (job number from 1, file), the pin and vint are written at every phase edge of that job."""
    if not IMAGE.exists():
        raise ModelError(f"{IMAGE} is not built; run make model")
    workdir = pathlib.Path(workdir)
    jobs_path = workdir / f"{name}.jobs"
    with open(jobs_path, "w") as handle:
        for cpin, rsens, window, seed, range_sel in jobs:
            if range_sel not in (0, 1):
                raise ModelError(f"{name}: range {range_sel!r} is neither 0 nor 1")
            handle.write(f"{cpin:.6e} {rsens:.6e} {window} {seed} {range_sel}\n")
    print(f"model: running {len(jobs)} windows ({name})", flush=True)
    command = ["vvp", "-n", str(IMAGE), f"+params={params_path}", f"+jobs={jobs_path}"]
    if trace:
        command += [f"+trace_job={trace[0]}", f"+trace={trace[1]}"]
    result = subprocess.run(command,
                            cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (workdir / f"{name}.log").write_text(result.stdout)
    records = []
    for line in result.stdout.splitlines():
        match = WINDOW.match(line.strip())
        if match:
            records.append({"cpin": float(match.group(1)), "rsens": float(match.group(2)),
                            "window": int(match.group(3)), "seed": int(match.group(4)),
                            "range": int(match.group(5)), "count": int(match.group(6))})
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise ModelError(f"{name}: vvp failed, see {name}.log")
    if len(records) != len(jobs):
        raise ModelError(f"{name}: {len(records)} windows for {len(jobs)} jobs")
    return records
