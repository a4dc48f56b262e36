"""Helpers shared by the datasheet's plot scripts."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def commit():
    """The short commit, noting local changes to the design or its benches."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "forvref", "signoff"],
                           cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def simulate(folders, jobs, output):
    """Run ngspice on run.sp in each folder, `jobs` at a time; each must write `output`."""
    pending, active = list(folders), []
    while pending or active:
        while pending and len(active) < jobs:
            folder = pending.pop(0)
            (folder / output).unlink(missing_ok=True)
            log = open(folder / "run.log", "w")
            active.append((folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                                         stderr=subprocess.STDOUT)))
        folder, log, process = active.pop(0)
        process.wait()
        log.close()
        if process.returncode != 0 or not (folder / output).exists():
            raise RuntimeError(f"ngspice failed in {folder}, see run.log")


def save(figure, out, run):
    """Write the figure at 100 dpi and say which run and commit made it."""
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    print(f"run {pathlib.Path(run).resolve()}, commit {commit()}")
    print(f"wrote {out}")
