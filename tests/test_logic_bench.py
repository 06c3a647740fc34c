import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

BenchError = logic.BenchError
TESTS = ["alpha", "beta", "gamma"]


def case(name, outcome=""):
    return (
        f'<testcase classname="testctl_bench" name="{name}" time="0.030">{outcome}'
        '<properties><property name="cocotb" value="True" /></properties></testcase>'
    )


def failure(message, kind="AssertionError"):
    return f'<failure message="{message}" type="{kind}">Traceback (most recent call last):\n</failure>'


def results(tmp_path, *cases):
    path = tmp_path / "results.xml"
    path.write_text(
        "<?xml version='1.0' encoding='utf-8'?>\n"
        '<testsuites name="cocotb tests"><testsuite name="testctl_bench" tests="3">'
        + "".join(cases)
        + "</testsuite></testsuites>"
    )
    return path


def reset_output(checks, failed, unknown, reported=None):
    lines = [f"reset test: case {index} at {100 * index} ns: expected 0000000, got 0000xx0"
             for index in range(failed if reported is None else reported)]
    lines.append(f"reset test: {checks} checks, {failed} failed, {unknown} unknown outputs")
    lines.append("kasbb_reset_tb.sv:385: $finish called at 249103750 (1ps)")
    return "\n".join(lines) + "\n"


# test names from the bench module

def test_bench_tests_known():
    source = (
        "import cocotb\n"
        "@cocotb.test()\nasync def alpha(dut):\n    pass\n"
        "async def helper(dut):\n    pass\n"
        "@cocotb.test\nasync def beta(dut):\n    pass\n"
        "@other.test()\nasync def gamma(dut):\n    pass\n"
        "def delta():\n    pass\n"
    )
    assert logic.bench_tests(source) == ["alpha", "beta"]


@pytest.mark.parametrize("module, expected", [
    ("testctl_bench", {"malformed", "four_edges", "random_frames"}),
    ("rctune_bench", {"sweep", "reset_in_calibration", "restart", "start_held"}),
])
def test_bench_tests_of_the_benches(module, expected):
    source = (ROOT / "tests" / "logic" / f"{module}.py").read_text()
    assert expected <= set(logic.bench_tests(source))


def test_every_toplevel_has_its_bench_and_the_reset_test():
    reset = logic.RESET_BENCH.read_text()
    assert f"module {logic.RESET_TOP};" in reset
    assert len(logic.BENCHES) == 3
    for top, module in logic.BENCHES.items():
        assert f"module {top} " in (logic.RTL / f"{top}.sv").read_text()
        assert (logic.LOGIC / f"{module}.py").is_file()
        for below in logic.MODULES.get(top, []):
            assert below in logic.BENCHES
    assert sorted(logic.RESET_MODULES) == sorted(set(logic.BENCHES) - set(logic.MODULES))
    for top in logic.RESET_MODULES:
        assert f"\n  {top} " in reset


@pytest.mark.parametrize("source", ["import cocotb\n", "async def broken(:\n"])
def test_bench_tests_none_or_garbled(source):
    with pytest.raises(BenchError):
        logic.bench_tests(source)


# cocotb results

def test_results_all_passed(tmp_path):
    path = results(tmp_path, *(case(name) for name in TESTS))
    assert logic.cocotb_failures(path, TESTS) == 0


@pytest.mark.parametrize("first, second", [(3, 12), (12, 3)])
def test_results_failed_checks_add(tmp_path, first, second):
    path = results(
        tmp_path,
        case("alpha", failure(f"{first} of 40 checks failed")),
        case("beta"),
        case("gamma", failure(f"{second} of 40 checks failed")),
    )
    assert logic.cocotb_failures(path, TESTS) == 15


def test_results_order_free(tmp_path):
    path = results(tmp_path, case("gamma"), case("alpha", failure("1 of 1 checks failed")), case("beta"))
    assert logic.cocotb_failures(path, TESTS) == 1


@pytest.mark.parametrize("outcome", [
    failure("division by zero", kind="ZeroDivisionError"),
    failure("3 of 40 checks failed", kind="ValueError"),
    failure("assert x == 1"),
    failure(""),
    '<error message="Test initialization failed" />',
    failure("0 of 40 checks failed"),
    failure("41 of 40 checks failed"),
    failure("3 of 40 checks failed") + failure("3 of 40 checks failed"),
    '<skipped message="Test was skipped" />',
])
def test_results_crash_or_skip_fails(tmp_path, outcome):
    path = results(tmp_path, case("alpha"), case("beta", outcome), case("gamma"))
    with pytest.raises(BenchError):
        logic.cocotb_failures(path, TESTS)


@pytest.mark.parametrize("names", [["alpha", "beta"], TESTS + ["delta"], TESTS + ["beta"], []])
def test_results_other_tests_fail(tmp_path, names):
    path = results(tmp_path, *(case(name) for name in names))
    with pytest.raises(BenchError):
        logic.cocotb_failures(path, TESTS)


def test_results_missing(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        logic.cocotb_failures(tmp_path / "results.xml", TESTS)


def test_results_truncated(tmp_path):
    path = results(tmp_path, *(case(name) for name in TESTS))
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(BenchError, match="truncated or garbled"):
        logic.cocotb_failures(path, TESTS)


@pytest.mark.parametrize("text", ["", "failures = 0\n", "<testsuites><testcase name='alpha'></testsuites>"])
def test_results_garbled(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(BenchError):
        logic.cocotb_failures(path, TESTS)


# reset test output

def test_reset_clean():
    assert logic.reset_counts(reset_output(40, 0, 0)) == (0, 0)


@pytest.mark.parametrize("failed, unknown", [(2, 5), (5, 2)])
def test_reset_counts_in_order(failed, unknown):
    assert logic.reset_counts(reset_output(40, failed, unknown)) == (failed, unknown)


def test_reset_failures_without_unknown():
    assert logic.reset_counts(reset_output(40, 3, 0)) == (3, 0)


def test_reset_every_kind_of_failure_line():
    text = (
        "reset test: tuner reset 28 periods into a calibration, at once at 9000 ns: "
        "expected 000100000100000000000000, got 0x0100000100000000000000\n"
        "reset test: output change at 120 ns: expected known, got 0000000000000000000000x0\n"
        "reset test: idle, sclk stopped readback at 4000 ns: expected 00000000, got 10000000\n"
        "reset test: 867 checks, 3 failed, 2 unknown outputs\n"
    )
    assert logic.reset_counts(text) == (3, 2)


@pytest.mark.parametrize("text", [
    "",
    "reset test: case 1 at 100 ns: expected 0000000, got 0000000\n",
    reset_output(40, 0, 0).replace("unknown outputs", "unknown"),
    reset_output(40, 0, 0).replace("40 checks", "forty checks"),
    reset_output(40, 0, 0).replace("0 unknown outputs", "0 unknown outputs, 1"),
    reset_output(40, 0, 0) + reset_output(40, 0, 0),
    reset_output(0, 0, 0),
    reset_output(40, 2, 0, reported=0),
    reset_output(40, 0, 0, reported=2),
    reset_output(40, 0, 3),
    reset_output(4, 5, 0),
])
def test_reset_missing_or_garbled(text):
    with pytest.raises(BenchError):
        logic.reset_counts(text)


# tools

def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert run.returncode != 0
    assert "iverilog is not on PATH" in run.stderr
    assert "failures =" not in run.stdout


def test_missing_cocotb_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "cocotb_tools.runner", None)
    with pytest.raises(BenchError, match="cocotb is not installed"):
        logic.run_cocotb(tmp_path, "kasbb_rctune")
