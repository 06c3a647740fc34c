#!/usr/bin/env python3
import ast
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
LOGIC = ROOT / "tests" / "logic"
# cocotb bench module of each toplevel, and the modules below it
BENCHES = {"kasbb_testctl": "testctl_bench", "kasbb_rctune": "rctune_bench", "kasbb_control": "control_bench"}
MODULES = {"kasbb_control": ["kasbb_testctl", "kasbb_rctune"]}
RESET_BENCH = LOGIC / "kasbb_reset_tb.sv"
RESET_TOP = "kasbb_reset_tb"
RESET_MODULES = ["kasbb_testctl", "kasbb_rctune"]
SEED = 1

CHECK_SUMMARY = re.compile(r"(\d+) of (\d+) checks failed")
RESET_SUMMARY = re.compile(r"reset test: (\d+) checks, (\d+) failed, (\d+) unknown outputs")
RESET_FAILURE = re.compile(r"reset test: .*: expected \S+, got \S+")


class BenchError(Exception):
    pass


# parsing

def bench_tests(source):
    """Names of the cocotb tests defined in a bench module's source."""
    try:
        tree = ast.parse(source)
    except SyntaxError as error:
        raise BenchError(f"cocotb bench does not parse: {error}")
    names = []
    for node in tree.body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if isinstance(target, ast.Attribute) and target.attr == "test" \
                    and isinstance(target.value, ast.Name) and target.value.id == "cocotb":
                names.append(node.name)
    if not names:
        raise BenchError("cocotb bench defines no test")
    return names


def cocotb_failures(path, expected):
    """Failed checks in a cocotb results file that must hold exactly the expected tests."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise BenchError(f"cannot read cocotb results {path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise BenchError(f"cocotb results {path} are truncated or garbled: {error}")

    failures = 0
    seen = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"cocotb results {path}: a test case has no name")
        seen.append(name)
        if case.find("skipped") is not None:
            raise BenchError(f"cocotb test {name} was skipped")
        outcomes = case.findall("failure") + case.findall("error")
        if not outcomes:
            continue
        if len(outcomes) > 1:
            raise BenchError(f"cocotb results {path}: test {name} has {len(outcomes)} outcomes")

        # a test that fails its checks ends with an AssertionError giving the count;
        # any other failure is a crash, whose checks never ran
        outcome = outcomes[0]
        message = outcome.get("message", "")
        match = CHECK_SUMMARY.fullmatch(message)
        if outcome.tag != "failure" or outcome.get("type") != "AssertionError" or not match:
            raise BenchError(f"cocotb test {name} crashed: {message or outcome.tag}")
        failed, total = int(match.group(1)), int(match.group(2))
        if not 0 < failed <= total:
            raise BenchError(f"cocotb test {name}: unreadable count in {message!r}")
        failures += failed

    if sorted(seen) != sorted(expected):
        missing = sorted(set(expected) - set(seen))
        extra = sorted(set(seen) - set(expected))
        duplicated = sorted({name for name in seen if seen.count(name) > 1})
        raise BenchError(
            f"cocotb results {path} do not match the bench: missing {missing}, "
            f"unexpected {extra}, repeated {duplicated}"
        )
    return failures


def reset_counts(text):
    """Failed checks and unknown outputs from the reset test's output."""
    summaries = []
    reported = 0
    for line in text.splitlines():
        line = line.strip()
        match = RESET_SUMMARY.fullmatch(line)
        if match:
            summaries.append(match)
        elif RESET_FAILURE.fullmatch(line):
            reported += 1
    if len(summaries) != 1:
        raise BenchError(f"reset test output holds {len(summaries)} summary lines, expected one")

    checks, failed, unknown = (int(group) for group in summaries[0].groups())
    if checks == 0:
        raise BenchError("reset test ran no checks")
    if failed > checks or failed != reported:
        raise BenchError(
            f"reset test summary gives {failed} of {checks} checks failed, "
            f"but its output reports {reported}"
        )
    if unknown and not failed:
        raise BenchError(f"reset test gives {unknown} unknown outputs with no failed check")
    return failed, unknown


# runs

def run_cocotb(folder, top):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}")

    module = BENCHES[top]
    sources = [RTL / f"{name}.sv" for name in [top] + MODULES.get(top, [])]
    build = folder / f"cocotb_{top}"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    results = build / "results.xml"
    log = build / "sim.log"

    # the runner hands sys.path to the simulator's Python
    sys.path.insert(0, str(LOGIC))
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=top, build_dir=build, always=True,
                     log_file=build / "build.log")
        runner.test(test_module=module, hdl_toplevel=top, build_dir=build, test_dir=build,
                    results_xml=str(results), seed=SEED, log_file=log)
    except SystemExit as error:
        raise BenchError(f"cocotb simulation of {top} exited with code {error.code}, see {log}")
    except RuntimeError as error:
        raise BenchError(f"cocotb build or run of {top} failed ({error}), see {build}")

    tests = bench_tests((LOGIC / f"{module}.py").read_text())
    return cocotb_failures(results, tests)


def run_reset(folder):
    build = folder / "reset"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    program = build / "reset.vvp"
    log = build / "reset.log"

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), "-s", RESET_TOP, str(RESET_BENCH)]
        + [str(RTL / f"{top}.sv") for top in RESET_MODULES],
        capture_output=True, text=True,
    )
    (build / "build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test with code {compiled.returncode}, see {build / 'build.log'}")

    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"reset test exited with code {ran.returncode}, see {log}")
    return reset_counts(ran.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        folder.mkdir(parents=True, exist_ok=True)
        failed = {f"cocotb bench of {top}": run_cocotb(folder, top) for top in BENCHES}
        failed["reset test"], unknown = run_reset(folder)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    for name, count in failed.items():
        print(f"{name}: {count} failed checks")
    print(f"failures = {sum(failed.values())}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
