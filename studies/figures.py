"""What the studies' runners share: the figures their decks print as name = value lines, and a run's end."""
import math
import re
import resource
import time


class StudyError(Exception):
    pass


def read_figures(text, starts, heads):
    """The deck's name = value lines; an empty value means the measurement found nothing.

    Every line that begins with one of STARTS must be a figure whose name is one of the regular
    expressions HEADS followed by dotted parts.
    """
    pattern = re.compile(r"^((?:" + "|".join(heads) + r")(?:\.[A-Za-z0-9_]+)+) =[ \t]*(.*?)\s*$")
    figures = {}
    for line in text.splitlines():
        if not line.startswith(tuple(starts)):
            continue
        match = pattern.match(line)
        if not match:
            raise StudyError(f"unparsed figure line {line!r}")
        name, value = match.groups()
        if name in figures:
            raise StudyError(f"{name} printed twice")
        if value == "":
            figures[name] = None
            continue
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise StudyError(f"{name} = {value!r} is not finite")
        figures[name] = number
    if not figures:
        raise StudyError("the deck printed no figures")
    return figures


def need(figures, name):
    value = maybe(figures, name)
    if value is None:
        raise StudyError(f"{name} was not measured")
    return value


def maybe(figures, name):
    if name not in figures:
        raise StudyError(f"the deck did not print {name}")
    return figures[name]


def run_line(work, start, jobs):
    """How many ngspice runs the work folder holds, and their wall and CPU time."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    made = sum(1 for folder in work.iterdir() if folder.is_dir())
    return (f"{made} ngspice runs in {time.monotonic() - start:.0f} s with {jobs} at once, "
            f"{used.ru_utime + used.ru_stime:.0f} s of CPU\n")


def finish(work, text):
    """The report into the work folder and onto stdout."""
    (work / "report.txt").write_text(text)
    print(text, end="")
    print(f"decks and logs in {work}")
