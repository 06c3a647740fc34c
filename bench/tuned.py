#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from command_bench import ROOT, BenchError, calibrate, run_at_code, signoff_files  # noqa: E402

USAGE = "usage: tuned.py DECK, where bench/DECK.sp is a channel deck that takes its code from $code"


def channel_deck(argv):
    if len(argv) != 2 or not re.fullmatch(r"\w+", argv[1]):
        raise BenchError(USAGE)
    deck = ROOT / "bench" / f"{argv[1]}.sp"
    if not deck.is_file():
        raise BenchError(f"no channel deck {deck}")
    return deck


def main(argv):
    deck = channel_deck(argv)
    header, netlist, directory = signoff_files()
    code = calibrate(directory, header, netlist)
    figures = run_at_code(deck, directory, header, netlist, code)
    figures.pop("code", None)
    print(f"code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"tuned: {error}", file=sys.stderr)
        sys.exit(1)
