#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cpu_table import TableError, runs, table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kasbb.toml"
# benches whose rows are all mismatch rows, run here on a short count
SAMPLED = ("offset", "testmode", "comparator")
# runs of each bench at tt, so that a bench takes no more cores than it can use
RUNS_AT_TT = {"ac": 4, "im3": 3, "noise": 2, "tune": 3, "testmode": 4, "offset": 3, "comparator": 3}
# longest first, so that the last bench to start is a short one
ORDER = ("loop", "im3", "cmstart", "ac", "testmode", "model", "logic", "range", "noise", "comparator", "offset",
         "tune", "supply", "ota", "ota_op")


class RunError(Exception):
    pass


def command(bench, samples, cores, out):
    count = samples if bench in SAMPLED else 0
    return ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", str(count), "-j", str(cores),
            "--out", str(out / bench)]


def cores_for(bench, samples, cores):
    wanted = RUNS_AT_TT.get(bench, 1)
    if bench in SAMPLED:
        wanted = min(wanted, samples)
    return max(1, min(wanted, cores))


def ordered(benches):
    known = [bench for bench in ORDER if bench in benches]
    return known + [bench for bench in benches if bench not in known]


def schedule(jobs, cores, start, poll=1.0):
    # jobs are (name, cores); start(name, cores) returns a process, and every running job holds
    # its cores until its process ends, so that no more than `cores` are ever taken
    if any(taken > cores for _, taken in jobs):
        raise RunError(f"a bench asks for more than the {cores} cores")
    waiting, running = list(jobs), {}
    while waiting or running:
        free = cores - sum(taken for _, taken in running.values())
        for name, taken in list(waiting):
            if taken <= free:
                running[name] = (start(name, taken), taken)
                waiting.remove((name, taken))
                free -= taken
        for name, (process, _) in list(running.items()):
            if process.poll() is not None:
                del running[name]
                yield name, process.returncode
        if running:
            time.sleep(poll)


def merge_tables(texts):
    # one header, then the rows of every bench's table in turn
    merged = []
    for name, text in texts:
        lines = [line for line in text.splitlines() if line.startswith("|")]
        if len(lines) < 2 or not re.fullmatch(r"\|(-+\|)+", lines[1].replace(" ", "")):
            raise RunError(f"{name}: no table in its spec/table.md")
        if not merged:
            merged = lines[:2]
        elif lines[0] != merged[0]:
            raise RunError(f"{name}: its table has other columns than the first one's")
        merged += lines[2:]
    return merged


def summary(name, returncode, text, seconds):
    met = len(re.findall(r"(?m)^row \S+, met", text))
    missed = len(re.findall(r"(?m)^row \S+, (?!met)", text))
    state = "pass" if returncode == 0 else "FAIL"
    return f"{state:<7}{name:<12}{met} rows met, {missed} not met, {seconds:.0f} s"


def main(argv=None):
    parser = argparse.ArgumentParser(description="every bench at tt under one cap on cores, then the table")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--samples", type=int, default=5, help="samples of the benches that only have mismatch rows")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "run")
    arguments = parser.parse_args(argv)
    if arguments.cores < 1 or arguments.samples < 2:
        raise RunError("--cores takes 1 or more, and --samples 2 or more")
    arguments.out.mkdir(parents=True, exist_ok=True)
    begun, logs = {}, {}

    def start(name, cores):
        begun[name] = time.monotonic()
        logs[name] = open(arguments.out / f"{name}.log", "w")
        return subprocess.Popen(command(name, arguments.samples, cores, arguments.out), cwd=ROOT, stdout=logs[name],
                                stderr=subprocess.STDOUT)

    jobs = [(name, cores_for(name, arguments.samples, arguments.cores)) for name in ordered(arguments.benches)]
    broken = []
    for name, returncode in schedule(jobs, arguments.cores, start):
        logs[name].close()
        text = (arguments.out / f"{name}.log").read_text()
        print(summary(name, returncode, text, time.monotonic() - begun[name]), flush=True)
        if returncode != 0:
            broken.append(name)

    texts = []
    for name in arguments.benches:
        path = arguments.out / name / "spec" / "table.md"
        if path.is_file():
            texts.append((name, path.read_text()))
        else:
            broken.append(name)
            print(f"{name}: no table, see {arguments.out / name}.log")
    lines = merge_tables(texts) if texts else []
    sampled = ", ".join(name for name in arguments.benches if name in SAMPLED)
    note = (f"Typical corner (tt, 1.8 V, 27 C, with each row's own temperatures and supplies). Mismatch rows of "
            f"{sampled} come from {arguments.samples} samples, and the mismatch rows of every other bench are left "
            f"out. make test runs the full counts at every corner.")
    (arguments.out / "table.md").write_text("\n".join(lines + ["", note]) + "\n")
    print("\n".join([""] + lines + ["", note, ""]))
    try:
        print(table(runs(arguments.out)))
    except TableError as error:
        print(f"no CPU table: {error}")
    if broken:
        print(f"benches that failed or missed a row: {', '.join(dict.fromkeys(broken))}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        print(f"typical: {error}", file=sys.stderr)
        sys.exit(1)
