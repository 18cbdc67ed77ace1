import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def cpu_seconds():
    """CPU time of this process and of the runs it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def rusage_counts(text, names, may_be_zero=()):
    """Counts from the rusage lines of an ngspice log, by the name that names gives each label.

    Every label must appear exactly once as a whole number of at least 1, or of 0 for a name in may_be_zero.
    """
    found = {}
    for line in text.splitlines():
        label, equals, value = line.partition("=")
        if equals and label.strip() in names:
            key = names[label.strip()]
            if key in found:
                raise ValueError(f"the log gives {label.strip().lower()} twice")
            try:
                found[key] = int(value.strip())
            except ValueError:
                raise ValueError(f"unreadable rusage line: {line.strip()}") from None
    missing = [label.lower() for label, key in names.items() if key not in found]
    if missing:
        raise ValueError(f"the log gives no {' or '.join(missing)}")
    if any(count < 1 for key, count in found.items() if key not in may_be_zero):
        raise ValueError("the log shows no transient step")
    return found


def corner():
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
    }


def run_ngspice(deck_path):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = deck_path.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    # ngspice only warns when an initial condition names a missing node, which would silently drop the start state,
    # and d_cosim only prints a message when it cannot load the logic, which then holds its outputs low
    lines = [line.lower() for line in (result.stdout + result.stderr).splitlines()]
    failed = result.returncode != 0 or any(
        line.startswith(("error", "fatal")) or "non-existent node" in line or "failed to load" in line
        for line in lines)
    if failed:
        sys.exit(f"ngspice failed on {deck_path.name}, see {log}")
    return cpu
