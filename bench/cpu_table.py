#!/usr/bin/env python3
import argparse
import subprocess
import sys
from collections import defaultdict
from pathlib import Path


class TableError(Exception):
    pass


def birth_times(paths):
    # creation time of each file, or None where the file system keeps none
    if not paths:
        return {}
    result = subprocess.run(["stat", "--format=%W", *map(str, paths)], capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError(f"stat failed: {result.stderr.strip()}")
    times = [int(word) for word in result.stdout.split()]
    if len(times) != len(paths):
        raise TableError(f"stat gave {len(times)} times for {len(paths)} files")
    return {path: time if time > 0 else None for path, time in zip(paths, times)}


def group_of(relative):
    # a run under spec/BENCH/POINT belongs to BENCH, and the runs of a planted fault to that fault
    parts, prefix = relative.parts, ""
    if parts[0] == "faults" and len(parts) > 2:
        parts, prefix = parts[2:], f"fault {parts[1]}: "
    if "spec" in parts and parts.index("spec") + 2 < len(parts):
        return prefix + parts[parts.index("spec") + 1]
    return prefix + (parts[0] if len(parts) > 1 else "other")


def runs(folder, birth=birth_times):
    # one tool run for each command file that signoff writes beside a log
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"{folder} is not a folder")
    # a fault's own run.log spans the whole rerun of its rows, whose runs have logs of their own
    commands = sorted(command for command in folder.rglob("*.log.cmd")
                      if not (len(command.relative_to(folder).parts) == 3
                              and command.relative_to(folder).parts[0] == "faults"
                              and command.name == "run.log.cmd"))
    if not commands:
        raise TableError(f"{folder} holds no run of signoff (no *.log.cmd)")
    logs = [command.with_name(command.name.removesuffix(".cmd")) for command in commands]
    missing = [log for log in logs if not log.is_file()]
    if missing:
        raise TableError(f"{missing[0]} is missing, so that run never started or was removed")
    born = birth(logs)
    found = []
    for command, log in zip(commands, logs):
        # the log is created once the run holds its core, the command file before it waits for one
        start = born[log] if born[log] is not None else command.stat().st_mtime
        seconds = log.stat().st_mtime - start
        if seconds < 0:
            raise TableError(f"{log} ends before it starts")
        found.append((group_of(log.relative_to(folder)), seconds, born[log] is None))
    return found


def table(found):
    groups = defaultdict(list)
    for group, seconds, _ in found:
        groups[group].append(seconds)
    order = sorted(groups, key=lambda group: (-sum(groups[group]), group))
    lines = ["| Bench | Runs | CPU-minutes | Longest run (s) |", "|---|---|---|---|"]
    for group in order:
        lines.append(f"| {group} | {len(groups[group])} | {sum(groups[group]) / 60:.1f} | {max(groups[group]):.0f} |")
    total = sum(seconds for _, seconds, _ in found)
    lines.append(f"| all | {len(found)} | {total / 60:.1f} | {max(seconds for _, seconds, _ in found):.0f} |")
    if any(guessed for _, _, guessed in found):
        lines.append("")
        lines.append("The file system keeps no creation time, so some runs start at their command file and include "
                     "any wait for a core.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU-minutes per bench of a finished signoff run or sim folder. "
                                     "Each run is one ngspice thread on a core of its own, so its time from the "
                                     "creation of its log to the last line written is its CPU time.")
    parser.add_argument("folder", help="the --out folder of signoff run or signoff sim, e.g. build/signoff/kasbb")
    arguments = parser.parse_args(argv)
    print(table(runs(arguments.folder)))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        sys.exit(1)
