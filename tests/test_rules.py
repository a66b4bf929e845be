"""The [rules] table against the kit's KLayout deck and its layout rules document."""
import json

import pytest

from ubod import deck, rules

import table_edits


def edited_table(tmp_path, name, pattern, replacement):
    return rules.load(table_edits.edited_table(tmp_path, name, pattern, replacement))


def shifted_table(tmp_path, name, step):
    return rules.load(table_edits.shifted_table(tmp_path, name, step))

GRID = 0.005


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def deck_path():
    path = deck.kit_file(deck.DECK)
    assert path.is_file(), f"kit deck {path} not found"
    return path


@pytest.fixture(scope="module")
def document():
    return deck.document_text()


def edited_deck(tmp_path, deck_path, **changes):
    data = json.loads(deck_path.read_text())
    for key, value in changes.items():
        if value is None:
            del data["drc_rules"][key]
        else:
            data["drc_rules"][key] = value
    path = tmp_path / "deck.json"
    path.write_text(json.dumps(data))
    return path


# deck

def test_table_matches_deck(table, deck_path):
    assert deck.compare(table, deck_path) == []


@pytest.mark.parametrize("step", [GRID, -GRID])
@pytest.mark.parametrize("name", ["M1.b", "Cnt.a", "grid", "Mn.c1"])
def test_table_value_one_grid_step_off_fails(tmp_path, deck_path, name, step):
    mismatches = deck.compare(shifted_table(tmp_path, name, step), deck_path)
    assert len(mismatches) == 1 and mismatches[0].startswith(f"{name}:")


def test_table_value_off_the_grid_fails(tmp_path, deck_path):
    mismatches = deck.compare(shifted_table(tmp_path, "M1.a", 0.001), deck_path)
    assert len(mismatches) == 1 and mismatches[0].startswith("M1.a:")


@pytest.mark.parametrize("step", [GRID, -GRID])
def test_deck_value_one_grid_step_off_fails(tmp_path, table, deck_path, step):
    path = edited_deck(tmp_path, deck_path, M1_b=round(0.18 + step, 6))
    mismatches = deck.compare(table, path)
    assert len(mismatches) == 1 and mismatches[0].startswith("M1.b:")


def test_table_name_missing_from_deck_fails(tmp_path, deck_path):
    renamed = edited_table(tmp_path, "M1.b", r'^"M1\.b"', '"M1.z"')
    assert deck.compare(renamed, deck_path) == ["M1.z: deck has no M1_z"]


def test_deck_without_entry_fails(tmp_path, table, deck_path):
    path = edited_deck(tmp_path, deck_path, V1_c1=None)
    assert deck.compare(table, path) == ["V1.c1: deck has no V1_c1"]


# Mn.c1 is held only by the rule file, which prints each limit with its rule's name.

@pytest.fixture(scope="module")
def rule_deck_text():
    path = deck.kit_file(deck.RULE_DECK)
    assert path.is_file(), f"kit rule deck {path} not found"
    return path.read_text()


def rule_deck(tmp_path, text):
    path = tmp_path / "rules.drc"
    path.write_text(text)
    return path


@pytest.mark.parametrize("limit", ["0.045", "0.055"])
def test_rule_deck_limit_one_grid_step_off_fails(tmp_path, table, deck_path, rule_deck_text, limit):
    text = rule_deck_text.replace("rule M2.c can be applied.) = 0.05", f"rule M2.c can be applied.) = {limit}")
    assert f") = {limit}" in text
    mismatches = deck.compare(table, deck_path, rule_deck(tmp_path, text))
    assert mismatches == [f"Mn.c1: table 0.05, rule deck M2.c1 = {float(limit)}"]


def test_rule_deck_without_the_rule_fails(tmp_path, table, deck_path, rule_deck_text):
    text = rule_deck_text.replace('output("M2.c1"', 'output("M2.c9"')
    assert deck.compare(table, deck_path, rule_deck(tmp_path, text)) == ["Mn.c1: rule deck prints no M2.c1"]


def test_rule_deck_limit_not_a_number_fails(tmp_path, table, deck_path, rule_deck_text):
    text = rule_deck_text.replace("rule M2.c can be applied.) = 0.05", "rule M2.c can be applied.) = 0.o5")
    assert deck.compare(table, deck_path, rule_deck(tmp_path, text)) == ["Mn.c1: rule deck prints no M2.c1"]


@pytest.mark.parametrize("text", [None, "# no rules here\n"])
def test_unreadable_rule_deck_raises(tmp_path, table, deck_path, text):
    path = tmp_path / "rules.drc" if text is None else rule_deck(tmp_path, text)
    with pytest.raises(deck.DeckError, match="rule deck"):
        deck.compare(table, deck_path, path)


def test_missing_deck_raises(tmp_path, table):
    with pytest.raises(deck.DeckError, match="cannot read"):
        deck.compare(table, tmp_path / "sg13g2_tech_default.json")


def test_deck_that_is_not_json_raises(tmp_path, table, deck_path):
    path = tmp_path / "deck.json"
    path.write_text(deck_path.read_text()[:300])
    with pytest.raises(deck.DeckError, match="cannot read"):
        deck.compare(table, path)


@pytest.mark.parametrize("content", [{"rules": {"M1_b": 0.18}}, {"drc_rules": [0.18]}, [0.18]])
def test_deck_without_drc_rules_raises(tmp_path, table, content):
    path = tmp_path / "deck.json"
    path.write_text(json.dumps(content))
    with pytest.raises(deck.DeckError, match="no drc_rules"):
        deck.compare(table, path)


@pytest.mark.parametrize("value", ["0.18", True, None, [0.18]])
def test_deck_value_not_a_number_raises(tmp_path, table, deck_path, value):
    data = json.loads(deck_path.read_text())
    data["drc_rules"]["M1_b"] = value
    path = tmp_path / "deck.json"
    path.write_text(json.dumps(data))
    with pytest.raises(deck.DeckError, match="not a number"):
        deck.compare(table, path)


def test_empty_rules_table_raises(table, deck_path):
    empty = rules.Rules({}, table.kit, table.layers)
    with pytest.raises(deck.DeckError, match="no \\[rules\\] entries"):
        deck.compare(empty, deck_path)


# layout rules document

def test_table_matches_document(table, document):
    assert deck.document_mismatches(table, document) == []


def test_section_that_is_not_a_heading_fails(tmp_path, document):
    edited = edited_table(tmp_path, "M1.b", '"5.16 Metal1"', '"5.16 Metal 1"')
    assert deck.document_mismatches(edited, document) == [
        "M1.b: the document has no section '5.16 Metal 1'"]


def test_rule_under_the_wrong_section_fails(tmp_path, document):
    edited = edited_table(tmp_path, "M1.b", '"5.16 Metal1"', '"5.19 Via1"')
    assert deck.document_mismatches(edited, document) == [
        "M1.b: no value for it in section '5.19 Via1'"]


@pytest.mark.parametrize("step", [GRID, -GRID])
@pytest.mark.parametrize("name", ["NW.c", "grid"])
def test_value_one_grid_step_off_the_document_fails(tmp_path, document, name, step):
    mismatches = deck.document_mismatches(shifted_table(tmp_path, name, step), document)
    assert len(mismatches) == 1 and mismatches[0].startswith(f"{name}:")


@pytest.mark.parametrize("text", ["", "SG13G2 Layout Rules\n M1.b  Min. Metal1 space  0.18\n"])
def test_text_without_headings_raises(table, text):
    with pytest.raises(deck.DeckError, match="no numbered section headings"):
        deck.document_mismatches(table, text)


def test_missing_document_raises(tmp_path):
    with pytest.raises(deck.DeckError, match="not found"):
        deck.document_text(tmp_path / "SG13G2_os_layout_rules.pdf")


def test_missing_pdftotext_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(deck.DeckError, match="pdftotext is not installed"):
        deck.document_text()


def test_document_that_is_not_a_pdf_raises(tmp_path):
    path = tmp_path / "rules.pdf"
    path.write_text("not a pdf\n")
    with pytest.raises(deck.DeckError, match="pdftotext failed"):
        deck.document_text(path)


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rules.RuleError):
        deck.compare(rules.load())
