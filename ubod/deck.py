"""Checks of the [rules] table against the kit's KLayout deck and layout rules document."""
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

from .rules import kit_file

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
RULE_DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
DOCUMENT = "ihp-sg13g2/libs.doc/doc/SG13G2_os_layout_rules.pdf"

# Values in the deck and the document are written to the nm, so any
# difference beyond float noise is a real one.
TOLERANCE = 1e-9

HEADING = re.compile(r"^(\d+(?:\.\d+)+) +(\S.*?)\s*$")
NUMBER = r"(-?\d+(?:\.\d+)?)"


class DeckError(Exception):
    pass


def deck_key(name):
    return name.replace(".", "_")


def _numeric(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_deck(path):
    """The drc_rules table of a KLayout deck's JSON file."""
    try:
        deck = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DeckError(f"cannot read deck {path}: {error}") from None
    if not isinstance(deck, dict) or not isinstance(deck.get("drc_rules"), dict):
        raise DeckError(f"deck {path} has no drc_rules table")
    return deck["drc_rules"]


def read_rule_deck(path):
    """Limit of each rule that the deck's rule file prints, keyed by the rule's output name."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read rule deck {path}: {error}") from None
    limits = {}
    for match in re.finditer(r'output\("([^"]+)", *"[^"]*= *' + NUMBER + r'"\)', text):
        limits[match.group(1)] = float(match.group(2))
    if not limits:
        raise DeckError(f"rule deck {path} prints no rule with its limit")
    return limits


def compare(rules, deck_json_path=None, rule_deck_path=None):
    """Mismatches between the [rules] table and the deck's drc_rules, one line each.

    An entry with a deck_rule is compared with the limit that the rule file prints
    for that rule instead, for the few rules that the JSON does not hold.
    """
    if deck_json_path is None:
        deck_json_path = kit_file(DECK)
    if not rules.rules:
        raise DeckError("rule table has no [rules] entries to compare")
    deck = read_deck(deck_json_path)
    printed = None

    mismatches = []
    for name, entry in rules.rules.items():
        if "deck_rule" in entry:
            if printed is None:
                printed = read_rule_deck(rule_deck_path or kit_file(RULE_DECK))
            rule = entry["deck_rule"]
            if rule not in printed:
                mismatches.append(f"{name}: rule deck prints no {rule}")
            elif not math.isclose(entry["value"], printed[rule], rel_tol=0, abs_tol=TOLERANCE):
                mismatches.append(f"{name}: table {entry['value']}, rule deck {rule} = {printed[rule]}")
            continue
        key = deck_key(name)
        if key not in deck:
            mismatches.append(f"{name}: deck has no {key}")
            continue
        value = deck[key]
        if not _numeric(value):
            raise DeckError(f"deck {deck_json_path} gives {key} = {value!r}, not a number")
        if not math.isclose(entry["value"], value, rel_tol=0, abs_tol=TOLERANCE):
            mismatches.append(f"{name}: table {entry['value']}, deck {key} = {value}")
    return mismatches


def document_text(pdf_path=None):
    """The layout rules document as text, laid out by pdftotext."""
    if pdf_path is None:
        pdf_path = kit_file(DOCUMENT)
    if shutil.which("pdftotext") is None:
        raise DeckError("pdftotext is not installed (poppler-utils)")
    if not Path(pdf_path).is_file():
        raise DeckError(f"layout rules document {pdf_path} not found")
    run = subprocess.run(["pdftotext", "-layout", str(pdf_path), "-"],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise DeckError(f"pdftotext failed on {pdf_path}: {run.stderr.strip()}")
    return run.stdout


def sections(text):
    """Body of each numbered section heading, keyed by the heading ("5.16 Metal1")."""
    bodies = {}
    current = None
    for line in text.splitlines():
        # Headings start at the left margin, while the contents list and the
        # rule rows are indented.
        match = HEADING.match(line)
        if match:
            current = f"{match.group(1)} {match.group(2)}"
            bodies[current] = []
        elif current is not None:
            bodies[current].append(line)
    return {heading: "\n".join(lines) for heading, lines in bodies.items()}


def _document_value(name, body):
    if name == "grid":
        # The grid is stated in the text of its section, not in a rule row.
        match = re.search(r"drawing grid of .*?\(" + NUMBER + r" ?µm\)", body)
    else:
        match = re.search(r"^ *" + re.escape(name) + r" +\S.*? " + NUMBER + r" *$", body, re.M)
    return None if match is None else float(match.group(1))


def document_mismatches(rules, text):
    """Entries whose section, rule row or value disagrees with the document text."""
    if not rules.rules:
        raise DeckError("rule table has no [rules] entries to compare")
    bodies = sections(text)
    if not bodies:
        raise DeckError("no numbered section headings in the document text")

    mismatches = []
    for name, entry in rules.rules.items():
        section = entry.get("section")
        if section not in bodies:
            mismatches.append(f"{name}: the document has no section {section!r}")
            continue
        value = _document_value(name, bodies[section])
        if value is None:
            mismatches.append(f"{name}: no value for it in section {section!r}")
        elif not math.isclose(entry["value"], value, rel_tol=0, abs_tol=TOLERANCE):
            mismatches.append(f"{name}: table {entry['value']}, section {section!r} gives {value}")
    return mismatches
