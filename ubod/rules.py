"""Rule table of the ub cells: the kit's rule values and measured kit geometry."""
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).with_name("rules.toml")


class RuleError(Exception):
    pass


def kit_file(relative):
    """A file of the kit, given relative to $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return Path(root) / relative


@dataclass(frozen=True)
class Rules:
    rules: dict
    kit: dict
    layers: dict

    def __getitem__(self, name):
        """Value of a kit rule (``"M1.b"``) or measured figure (``"row_height"``), in um."""
        if name in self.rules:
            return self.rules[name]["value"]
        if name in self.kit:
            return self.kit[name]["value"]
        raise RuleError(f"rule table has no entry {name!r}")

    def layer(self, name):
        try:
            layer, datatype = self.layers[name]
        except KeyError:
            raise RuleError(f"rule table has no layer {name!r}") from None
        return layer, datatype


def load(path=TABLE):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"cannot read rule table {path}: {error}") from None
    for part in ("rules", "kit", "layers"):
        if part not in table:
            raise RuleError(f"rule table {path} has no [{part}] part")
    for name, entry in {**table["rules"], **table["kit"]}.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("value"), (int, float)):
            raise RuleError(f"rule table entry {name!r} has no numeric value")
    return Rules(table["rules"], table["kit"], table["layers"])
