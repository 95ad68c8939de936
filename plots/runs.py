# =============================================================================
# runs.py  bench runs behind the datasheet plots
# =============================================================================

import csv
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from plots import PlotError

CONFIG   = "signoff/virbiq.toml"
MAX_JOBS = 2

# A run is stale once any of these is newer than its stamp.
INPUTS = [
    "benches/*.sp", "benches/*.inc", "spice/*.spice", "signoff/virbiq*.toml",
    "build/pex/*.spice", "build/logic/*.spice", "measure/*.py",
]

# signoff sim exits 1 on a missed row as well as on a failed run, and
# step_f0 or gain_dc at code 1 miss on purpose here. Exit 1 is therefore
# taken only when values.csv holds a figure for every run asked for.
ROW_MISSED = 1


@dataclass(frozen=True)
class Run:
    name:   str
    bench:  str
    corner: str
    codes:  tuple = ()

    def folder(self, root):
        return Path(root) / self.name

    def command(self, root):
        command = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner,
                   "-j", "1", "--out", str(self.folder(root))]
        if self.codes:
            command += ["--at", "code=" + ",".join(str(code) for code in self.codes)]
        return command

    def wheres(self):
        if not self.codes:
            return [self.corner]
        return [f"{self.corner} code={float(code)}" for code in self.codes]

    def data(self, root, code=None):
        # signoff names each run's folder after its corner and sweep point
        name = self.corner if code is None else f"{self.corner}_code_{float(code)}"
        path = self.folder(root) / "spec" / self.bench / name
        if not path.is_dir():
            raise PlotError(f"{self.name}: no run folder {path}")
        return path


AC_TT       = Run("ac_tt", "ac", "tt", (1, 4, 12, 31))
NOISE_FAST  = Run("noise_fast_hot", "noise", "fast_hot", (12,))
TESTMODE_TT = Run("testmode_tt", "testmode", "tt")


def newest_input(project):
    times = [path.stat().st_mtime for pattern in INPUTS for path in Path(project).glob(pattern)]
    if not times:
        raise PlotError(f"{project}: none of the runs' inputs found")
    return max(times)


def fresh(run, root, project):
    stamp = run.folder(root) / "plots.json"
    if not stamp.is_file():
        return False
    try:
        recorded = json.loads(stamp.read_text())
    except ValueError:
        return False
    return recorded.get("command") == run.command(root) and stamp.stat().st_mtime > newest_input(project)


def check_values(run, root):
    table = run.folder(root) / "spec" / "values.csv"
    try:
        with open(table, newline="") as stream:
            found = {row["where"] for row in csv.DictReader(stream) if row.get("value")}
    except (OSError, KeyError, csv.Error) as error:
        raise PlotError(f"{run.name}: cannot read {table} ({error})") from None
    missing = [where for where in run.wheres() if where not in found]
    if missing:
        raise PlotError(f"{run.name}: no figure for {', '.join(missing)} in {table}")


def simulate(run, root, project, rerun=False):
    if not rerun and fresh(run, root, project):
        sys.stdout.write(f"plots: {run.name} is up to date\n")
        return
    command = run.command(root)
    sys.stdout.write("plots: " + " ".join(command) + "\n")
    log = Path(root) / f"{run.name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        code = subprocess.run(command, cwd=project, stdout=stream, stderr=subprocess.STDOUT).returncode
    if code not in (0, ROW_MISSED):
        raise PlotError(f"{run.name}: signoff sim exited with {code}; see {log}")
    check_values(run, root)
    (run.folder(root) / "plots.json").write_text(json.dumps({"command": command}) + "\n")


def simulate_all(runs, root, project, jobs=MAX_JOBS, rerun=False):
    failures = {}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        futures = {run: pool.submit(simulate, run, root, project, rerun) for run in runs}
        for run, future in futures.items():
            try:
                future.result()
            except (PlotError, OSError) as error:
                failures[run] = str(error)
    return failures
