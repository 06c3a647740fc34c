import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TUNER_DECK = ROOT / "bench" / "tuner.sp"
SPICE_INIT = f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n"
RUN_LIMIT = 1800
CODES = 64
# optran arguments: source stepping as in every deck of the project, and gmin stepping, then true
# gmin stepping, for a deck that lost an operating point with source stepping alone
SOURCE_STEPPING = "1 0 1 0 1u 0"
GMIN_STEPPING = "1 1 1 0 1u 0"
LOST = "operating point could not be simulated"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")
ECHOED_FIGURE = re.compile(r'^\s*echo\s+"([A-Za-z_]\w*) = \$')
FAILED_MEASURE = re.compile(r"^\s*(\.?meas(ure)?\s+\w+\s+\S+.*failed!|error: measure)", re.IGNORECASE)
FATAL = ("simulation interrupted", "no simulations run", "doanalyses", "singular matrix", "timestep too small",
         "measure failed", "fatal", "no such vector", "no such command", "undefined parameter", "unable to open",
         "too few parameters", "too many parameters", "is not a valid", "simulation(s) aborted", "mismatched")


class BenchError(Exception):
    pass


class LostOperatingPoint(BenchError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def signoff_files():
    # the run's model header, its cells and its folder, as signoff hands them to a command bench
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    directory = Path(environment("SIGNOFF_DIR"))
    for path in (header, netlist):
        if not Path(path).is_file() or Path(path).stat().st_size == 0:
            raise BenchError(f"{path} is missing or empty")
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICE_INIT)
    return header, netlist, directory


def read_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BenchError(f"{source}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]


def echoed_figures(lines):
    # the names that a deck echoes as figures, each spelt out in full
    names = []
    for line in lines:
        match = ECHOED_FIGURE.match(line)
        if match and match.group(1) not in names:
            names.append(match.group(1))
    return names


def expanded(lines):
    # the project's includes are read in here, because ngspice leaves $ROOT in them as it is
    for line in lines:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not Path(fields[1]).is_absolute():
            path = ROOT / fields[1]
            try:
                text = path.read_text()
            except OSError as error:
                raise BenchError(f"cannot read {path}: {error.strerror}")
            yield from expanded(text.replace("$ROOT", str(ROOT)).splitlines())
        else:
            yield line


def deck_lines(source):
    try:
        return Path(source).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {source}: {error.strerror}")


def write_deck(source, target, header, netlist, control=()):
    # title, the run's models and cells, the deck with its includes read in, and any control
    # lines placed at the head of its one control section
    lines = deck_lines(source)
    if not lines:
        raise BenchError(f"{source} is empty")
    body = list(expanded(lines[1:]))
    if control:
        starts = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
        if len(starts) != 1:
            raise BenchError(f"{source}: expected one .control line, found {len(starts)}")
        body[starts[0] + 1:starts[0] + 1] = list(control)
    target = Path(target)
    target.write_text("\n".join(lines[:1] + [f".include {header}", f".include {netlist}"] + body) + "\n")
    return target


def log_faults(text):
    faults = []
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or FAILED_MEASURE.match(line) or any(sign in lowered for sign in FATAL):
            faults.append(line.strip())
    return faults


def run(deck):
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                                timeout=RUN_LIMIT)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice did not finish within {RUN_LIMIT} s")
    output = result.stdout + result.stderr
    log.write_text(output)
    if LOST in output.lower():
        raise LostOperatingPoint(f"{deck.name}: an operating point was lost, see {log}")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    faults = log_faults(output)
    if faults:
        raise BenchError(f"{deck.name}: {faults[0]} (see {log})")
    return read_figures(result.stdout, deck.name)


def tuned_code(figures, source):
    (code,) = require(figures, ["code"], f"{source}, not calibrated")
    if code != int(code) or not 0 <= code < CODES:
        raise BenchError(f"{source}: code {code:g} is not an integer from 0 to {CODES - 1}")
    return int(code)


def calibrate(directory, header, netlist):
    # the tuner alone, which is the first instance of every channel deck that takes its code
    figures = run(write_deck(TUNER_DECK, Path(directory) / "tuner.sp", header, netlist))
    return tuned_code(figures, "tuner.sp")


def run_deck(source, target, header, netlist, control=(), homotopies=(SOURCE_STEPPING, GMIN_STEPPING)):
    # a deck whose operating points take optran $homotopy. Where it loses one, it runs again with
    # the next homotopy, and the log of the run before is kept beside it.
    target = Path(target)
    for number, homotopy in enumerate(homotopies):
        try:
            return run(write_deck(source, target, header, netlist, [*control, f"set homotopy = ( {homotopy} )"]))
        except LostOperatingPoint:
            if number == len(homotopies) - 1:
                raise
            kept = target.with_name(f"{target.stem}.lost{number + 1}.log")
            target.with_suffix(".log").replace(kept)
            print(f"{target.name}: optran {homotopy} lost an operating point, so the deck runs again with optran "
                  f"{homotopies[number + 1]}, the first log kept as {kept.name}", file=sys.stderr)


def run_at_code(source, directory, header, netlist, code):
    target = Path(directory) / Path(source).name
    # the figures that the deck echoes, in its order, each of which must be there
    figures = run_deck(source, target, header, netlist, control=[f"set code = {code}"])
    names = echoed_figures(deck_lines(source))
    if not names:
        raise BenchError(f"{source} echoes no figure")
    return dict(zip(names, require(figures, names, target.name)))
