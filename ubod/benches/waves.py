"""Reading what a bench deck wrote: text files, numbers and wrdata waveforms, each failing loudly."""
import argparse
import math
import os
import sys
from pathlib import Path


class BenchError(Exception):
    pass


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} {text!r} is not finite")
    return value


def text_lines(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not any(line.strip() for line in lines):
        raise BenchError(f"{path} is empty")
    return lines


def read_waves(path, names):
    """Time and the named columns of a wrdata file with one time column and vector names."""
    lines = [line.split() for line in text_lines(path) if line.strip()]
    header = [name.lower() for name in lines[0]]
    if header[:1] != ["time"]:
        raise BenchError(f"{path} starts with {' '.join(lines[0][:3])!r}, not a time column")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        rows.append([parse_number(text, f"{path} line {number}:") for text in fields])
    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two samples")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path}: time does not run forward")
    return times, {name: [row[header.index(name.lower())] for row in rows] for name in names}


def post_script(argv, bench, report, write_deck=None):
    """A bench's post script: report(folder) on the run folder, 1 and a line on stderr where it fails.

    With write_deck, --deck FILE writes the bench's deck instead.
    """
    parser = argparse.ArgumentParser(description=f"the {bench} bench's reader")
    parser.add_argument("folder", nargs="?", help=f"run folder of the {bench} deck (default: $SIGNOFF_DIR)")
    if write_deck:
        parser.add_argument("--deck", help="write the deck to this file instead")
    arguments = parser.parse_args(argv)
    try:
        if write_deck and arguments.deck:
            write_deck(arguments.deck)
            return 0
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("no run folder given and SIGNOFF_DIR is not set")
        text = report(folder)
    except BenchError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0
