#!/usr/bin/env python3
# Lock time of the kept fits over N

import argparse
import dataclasses
import subprocess
import sys
from pathlib import Path

MODEL_DIR = Path(__file__).resolve().parent
ROOT = MODEL_DIR.parent
sys.path.insert(0, str(MODEL_DIR))
import behavioural  # noqa: E402
import measure  # noqa: E402
from params import Fit  # noqa: E402

LIMIT_US = 250.0
CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")
MODULI = (10, 15, 20)


@dataclasses.dataclass
class Row:
    corner: str
    n: int
    result: behavioural.LockResult = None
    error: str = None


def fits_commit(paths):
    """Last commit that changed the fits, with a mark when the working tree differs from it."""
    names = [str(path) for path in paths]
    log = subprocess.run(["git", "log", "-1", "--format=%h", "--", *names], cwd=ROOT,
                         capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", *names], cwd=ROOT,
                            capture_output=True, text=True)
    if log.returncode != 0 or status.returncode != 0 or not log.stdout.strip():
        return "not in git"
    commit = log.stdout.strip()
    return commit + " with local changes" if status.stdout.strip() else commit


def run_all(fits, moduli, folder, run=behavioural.lock_time):
    rows = []
    total = len(fits) * len(moduli)
    for corner, path in fits:
        # Read the fit
        try:
            fit = Fit.from_json(path)
        except (OSError, ValueError, KeyError, TypeError) as error:
            print(f"{corner}: no fit from {path}: {error}", flush=True)
            rows += [Row(corner, n, error=f"no fit ({type(error).__name__})") for n in moduli]
            continue

        # Run each modulus in turn
        for n in moduli:
            print(f"[{len(rows) + 1}/{total}] {corner}, N = {n}", flush=True)
            try:
                result = run(fit, Path(folder) / f"{corner}_n{n}", n=n)
            except (behavioural.SimulationError, measure.MeasurementError) as error:
                first_line = str(error).splitlines()[0] if str(error) else type(error).__name__
                print(f"{corner}, N = {n}: failed: {error}", flush=True)
                rows.append(Row(corner, n, error=first_line))
                continue
            rows.append(Row(corner, n, result=result))
    return rows


def failures(rows, limit_us=LIMIT_US):
    found = []
    for row in rows:
        if row.error is not None:
            found.append(f"{row.corner}, N = {row.n}: {row.error}")
        elif not row.result.lock_time_us <= limit_us:
            found.append(f"{row.corner}, N = {row.n}: {row.result.lock_time_us:.1f} us is over {limit_us:g} us")
    return found


def worst(rows):
    measured = [row for row in rows if row.result is not None]
    if not measured:
        return None
    return max(measured, key=lambda row: row.result.lock_time_us)


def table(rows):
    lines = ["| Corner | N | Lock time (us) | Band | Trim code | Trial | Static error (ps) | CPU (s) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row.result is None:
            lines.append(f"| {row.corner} | {row.n} | failed: {row.error} | | | | | |")
            continue
        result = row.result
        lines.append(f"| {row.corner} | {row.n} | {result.lock_time_us:.1f} | {result.band} | "
                     f"{result.trim_code} | {result.trial} | {result.static_error_ps:.1f} | "
                     f"{result.cpu_s:.1f} |")
    return "\n".join(lines)


def main(argv=None, run=behavioural.lock_time):
    parser = argparse.ArgumentParser(description="Behavioural lock time of the kept fits at several N")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--moduli", nargs="+", type=int, default=list(MODULI))
    parser.add_argument("--fits", type=Path, default=MODEL_DIR / "fits")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "lock_times")
    args = parser.parse_args(argv)

    # Name the fits
    fits = [(corner, args.fits / f"{corner}.json") for corner in args.corners]
    print(f"fits: {args.fits}, commit {fits_commit([path for _, path in fits])}", flush=True)

    rows = run_all(fits, args.moduli, args.folder.resolve(), run)

    # Report
    print(table(rows))
    slowest = worst(rows)
    if slowest is not None:
        print(f"longest: {slowest.result.lock_time_us:.1f} us at {slowest.corner}, N = {slowest.n}")
    cpu = sum(row.result.cpu_s for row in rows if row.result is not None)
    print(f"ngspice CPU: {cpu:.0f} s")
    found = failures(rows)
    for line in found:
        print(f"FAIL {line}")
    print("lock-times: " + ("FAIL" if found else f"every lock time within {LIMIT_US:g} us"))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
