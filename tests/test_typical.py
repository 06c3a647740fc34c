import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import typical  # noqa: E402
from typical import RunError  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_tables_merge_under_one_header():
    ac = HEADER + "| -3 dB frequency at typical | at least 0.95 | 1.0 | MHz | tt | 1.0 | 1.0 | met |\n"
    noise = HEADER + "| input noise | at most 45 | 30.3 | uV | tt temp=27 | 30.3 | 34.1 | met |\n"
    lines = typical.merge_tables([("ac", ac), ("noise", noise)])
    assert lines == HEADER.splitlines() + [ac.splitlines()[2], noise.splitlines()[2]]


@pytest.mark.parametrize("text, message", [
    ("", "no table"),
    ("| Row | Limit |\n| no rule |\n", "no table"),
    ("| Row | Worst |\n|---|---|\n| a | 1 |\n", "other columns"),
])
def test_garbled_table_fails(text, message):
    ac = HEADER + "| a | b | 1 | MHz | tt | 1 | 1 | met |\n"
    with pytest.raises(RunError, match=message):
        typical.merge_tables([("ac", ac), ("noise", text)])


def test_only_mismatch_benches_take_samples():
    out = Path("build/run")
    assert typical.command("offset", 5, 3, out)[3:9] == ["offset", "--corner", "tt", "--samples", "5", "-j"]
    assert typical.command("ac", 5, 4, out)[3:11] == ["ac", "--corner", "tt", "--samples", "0", "-j", "4", "--out"]
    assert typical.command("ac", 5, 4, out)[-1] == "build/run/ac"


@pytest.mark.parametrize("bench, samples, cores, expected", [
    ("ac", 5, 8, 4), ("ac", 5, 2, 2), ("loop", 5, 8, 1), ("offset", 2, 8, 2), ("testmode", 5, 8, 4)])
def test_cores_of_a_bench(bench, samples, cores, expected):
    assert typical.cores_for(bench, samples, cores) == expected


def test_long_benches_start_first_and_unknown_ones_last():
    assert typical.ordered(["ota", "newbench", "ac", "loop"]) == ["loop", "ac", "ota", "newbench"]


class Process:
    def __init__(self, ticks):
        self.ticks, self.returncode = ticks, None

    def poll(self):
        self.ticks -= 1
        if self.ticks <= 0:
            self.returncode = 0
        return self.returncode


@pytest.mark.parametrize("jobs", [
    [("a", 3), ("b", 2), ("c", 2), ("d", 1)],
    [("d", 1), ("c", 2), ("b", 2), ("a", 3)],
])
def test_schedule_never_takes_more_than_the_cap(jobs):
    taken, highest = [0], [0]
    lengths = {"a": 3, "b": 1, "c": 2, "d": 4}
    running = {}

    def start(name, cores):
        taken[0] += cores
        highest[0] = max(highest[0], taken[0])
        running[name] = cores
        return Process(lengths[name])

    finished = []
    for name, returncode in typical.schedule(jobs, 4, start, poll=0):
        taken[0] -= running.pop(name)
        finished.append((name, returncode))
    assert sorted(finished) == [("a", 0), ("b", 0), ("c", 0), ("d", 0)]
    assert highest[0] <= 4
    assert taken[0] == 0


def test_summary_counts_rows():
    text = ("row f3db, met on the schematic: 1\nrow f3db_tuned, missed on the schematic: 1\n"
            "row noise_2m, not measured: x\n")
    assert typical.summary("ac", 1, text, 61.2) == "FAIL   ac          1 rows met, 2 not met, 61 s"
    assert typical.summary("ota", 0, "row ota_gain, met on the schematic: 84\n", 9) == \
        "pass   ota         1 rows met, 0 not met, 9 s"


def test_schedule_refuses_a_bench_above_the_cap():
    with pytest.raises(RunError, match="more than the 2 cores"):
        list(typical.schedule([("a", 3)], 2, lambda name, cores: Process(1), poll=0))
