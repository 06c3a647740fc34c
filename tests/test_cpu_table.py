import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import cpu_table  # noqa: E402
from cpu_table import TableError  # noqa: E402

START = 1_800_000_000


def plant(folder, relative, born, seconds, waited=0):
    # a run whose command file was written `waited` seconds before its log was created
    log = folder / relative
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("No. of Data Rows : 1\n")
    command = log.with_name(log.name + ".cmd")
    command.write_text("cd x && ngspice -b run.sp\n")
    os.utime(command, (born - waited, born - waited))
    os.utime(log, (born + seconds, born + seconds))
    return log


def fixed_births(births):
    return lambda logs: {log: births.get(log) for log in logs}


def test_minutes_per_bench_known_answer(tmp_path):
    births = {}
    births[plant(tmp_path, "spec/ac/tt/command.log", START, 60, waited=500)] = START
    births[plant(tmp_path, "spec/ac/tt_sample_1/command.log", START + 100, 30)] = START + 100
    births[plant(tmp_path, "spec/noise/tt_temp_85/command.log", START, 120)] = START
    births[plant(tmp_path, "cells/kasbb_ota/extract.log", START, 6)] = START
    found = cpu_table.runs(tmp_path, birth=fixed_births(births))
    assert sorted((group, seconds) for group, seconds, _ in found) == [
        ("ac", 30), ("ac", 60), ("cells", 6), ("noise", 120)]
    lines = cpu_table.table(found).splitlines()
    assert lines[2:] == ["| noise | 1 | 2.0 | 120 |", "| ac | 2 | 1.5 | 60 |", "| cells | 1 | 0.1 | 6 |",
                         "| all | 4 | 3.6 | 120 |"]


@pytest.mark.parametrize("first, second", [(("ac", 90), ("im3", 30)), (("ac", 30), ("im3", 90))])
def test_largest_bench_comes_first_in_both_orders(tmp_path, first, second):
    births = {}
    for bench, seconds in (first, second):
        births[plant(tmp_path, f"spec/{bench}/tt/run.log", START, seconds)] = START
    lines = cpu_table.table(cpu_table.runs(tmp_path, birth=fixed_births(births))).splitlines()
    biggest = max((first, second), key=lambda pair: pair[1])[0]
    assert lines[2].startswith(f"| {biggest} |")
    assert lines[-1] == "| all | 2 | 2.0 | 90 |"


def test_fault_runs_are_kept_apart(tmp_path):
    births = {}
    births[plant(tmp_path, "spec/model/tt/command.log", START, 40)] = START
    births[plant(tmp_path, "faults/stage2_r1_r3_swapped/spec/model/slow/command.log", START, 50)] = START
    births[plant(tmp_path, "faults/stage2_r1_r3_swapped/patch.log", START, 0)] = START
    births[plant(tmp_path, "faults/stage2_r1_r3_swapped/run.log", START, 500)] = START
    found = cpu_table.runs(tmp_path, birth=fixed_births(births))
    groups = sorted(group for group, _, _ in found)
    assert groups == ["fault stage2_r1_r3_swapped: model", "fault stage2_r1_r3_swapped: other", "model"]
    assert sum(seconds for _, seconds, _ in found) == 90


def test_without_creation_time_the_command_file_starts_the_run(tmp_path):
    plant(tmp_path, "spec/ac/tt/command.log", START, 60, waited=15)
    found = cpu_table.runs(tmp_path, birth=fixed_births({}))
    assert [(group, seconds, guessed) for group, seconds, guessed in found] == [("ac", 75, True)]
    assert "no creation time" in cpu_table.table(found)


def test_creation_time_is_read_from_the_file_system(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("x\n")
    born = cpu_table.birth_times([log])[log]
    assert born is None or abs(born - time.time()) < 120


def test_missing_log_fails(tmp_path):
    log = plant(tmp_path, "spec/ac/tt/command.log", START, 60)
    log.unlink()
    with pytest.raises(TableError, match="command.log is missing"):
        cpu_table.runs(tmp_path, birth=fixed_births({}))


def test_run_that_ends_before_it_starts_fails(tmp_path):
    log = plant(tmp_path, "spec/ac/tt/command.log", START, 60)
    with pytest.raises(TableError, match="ends before it starts"):
        cpu_table.runs(tmp_path, birth=fixed_births({log: START + 100}))


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(TableError, match="holds no run"):
        cpu_table.runs(tmp_path)
    with pytest.raises(TableError, match="is not a folder"):
        cpu_table.runs(tmp_path / "nothing")


def test_script_fails_on_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "cpu_table.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "holds no run" in result.stderr
