"""Copies of the rule table with one entry changed, for the table tests."""
import re

from ubod import rules


def edited_table(tmp_path, name, pattern, replacement):
    """Path of a copy of the rule table with one substitution on the line of entry NAME."""
    lines = rules.TABLE.read_text().splitlines(keepends=True)
    hits = [i for i, line in enumerate(lines) if re.match(rf'"?{re.escape(name)}"?\s*=', line)]
    assert len(hits) == 1, f"table has {len(hits)} lines for {name}"
    edited, count = re.subn(pattern, replacement, lines[hits[0]], count=1)
    assert count == 1, f"{pattern!r} not on the line of {name}"
    lines[hits[0]] = edited
    path = tmp_path / "rules.toml"
    path.write_text("".join(lines))
    return path


def shifted_table(tmp_path, name, step):
    """Path of a copy of the rule table with entry NAME moved by STEP um."""
    value = rules.load()[name]
    return edited_table(tmp_path, name, r"value = [-0-9.]+", f"value = {round(value + step, 6)!r}")
