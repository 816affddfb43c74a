# Model runs in Icarus
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "model" / "insigma_run.vvp"
WINDOW = re.compile(r"^window cpin=(\S+) rsens=(\S+) window=(\d+) seed=(\d+) count=(\d+)$")


class ModelError(Exception):
    pass


def run(params_path, jobs, workdir, name, trace=None):
    """Run the model on (cpin, rsens, window, seed) jobs and return one record per window.
    With trace = (job number from 1, file), the pin and vint are written at every phase edge of that job."""
    if not IMAGE.exists():
        raise ModelError(f"{IMAGE} is not built; run make model")
    workdir = pathlib.Path(workdir)
    jobs_path = workdir / f"{name}.jobs"
    with open(jobs_path, "w") as handle:
        for cpin, rsens, window, seed in jobs:
            handle.write(f"{cpin:.6e} {rsens:.6e} {window} {seed}\n")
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
                            "count": int(match.group(5))})
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise ModelError(f"{name}: vvp failed, see {name}.log")
    if len(records) != len(jobs):
        raise ModelError(f"{name}: {len(records)} windows for {len(jobs)} jobs")
    return records
