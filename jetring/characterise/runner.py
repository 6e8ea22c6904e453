# ----------------------------------------------------------------------------
# runner.py   ngspice runs in folders of their own
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .corners import spiceinit
from .decks import DeckError, read_rows

NGSPICE = "ngspice"


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    folder: Path
    deck:   str
    key:    str
    count:  int
    fields: int


def run(job, pdk_root, ngspice=NGSPICE):
    """One ngspice run on one thread; its rows, or RunError."""
    program = shutil.which(ngspice)
    if program is None:
        raise RunError(f"no {ngspice} on the path")
    program = str(Path(program).resolve())
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(job.deck)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{folder}: ngspice exit {result.returncode}")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise RunError(f"{folder}: {errors[0]}")
    try:
        return read_rows(text, job.key, job.count, job.fields)
    except DeckError as error:
        raise RunError(f"{folder}: {error}") from None


def run_all(jobs, workers, pdk_root, ngspice=NGSPICE):
    """Rows of every job, in order; the first failures are raised together."""
    if workers < 1:
        raise RunError(f"{workers} workers")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, job, pdk_root, ngspice) for job in jobs]
        results, failures = [], []
        for future in futures:
            try:
                results.append(future.result())
            except RunError as error:
                failures.append(str(error))
    if failures:
        raise RunError("; ".join(failures[:3]) + (f" and {len(failures) - 3} more" if len(failures) > 3 else ""))
    return results
