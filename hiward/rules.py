# Hardening rule table

import tomllib
from dataclasses import dataclass
from pathlib import Path

RULE_NAMES = ("HW.TAP", "HW.CNT", "HW.RAIL", "HW.RING", "HW.BAND", "HW.NWELL", "HW.SEP", "HW.STACK")
LIMITED_SENSES = ("max", "min", "closed")
SENSES = LIMITED_SENSES + ("never shared",)
KEYS = {"name", "measure", "limit", "unit", "sense", "source"}


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    measure: str
    limit: float | None
    unit: str
    sense: str
    source: str

    def holds(self, value, tolerance=0.0):
        """Return whether a measured value meets a max or min rule, with room for rounding."""
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{self.name}: measured value {value!r} is not a number")
        if self.sense == "max":
            return value <= self.limit + tolerance
        if self.sense == "min":
            return value >= self.limit - tolerance
        raise RuleError(f"{self.name}: sense '{self.sense}' is not a bound on a value")

    def ring_holds(self, closed, contacts):
        """Return whether a ring is closed and holds the limit's count of contacts."""
        if self.sense != "closed":
            raise RuleError(f"{self.name}: sense '{self.sense}' is not a ring rule")
        if isinstance(contacts, bool) or not isinstance(contacts, int):
            raise RuleError(f"{self.name}: contact count {contacts!r} is not a whole number")
        return bool(closed) and contacts >= self.limit


def _text(entry, key, where, path):
    value = entry.get(key)
    if not isinstance(value, str) or not value.strip():
        raise RuleError(f"{path}: {where} has no {key}")
    return value


def _rule(entry, index, path):
    if not isinstance(entry, dict):
        raise RuleError(f"{path}: rule {index} is not a table")
    name = _text(entry, "name", f"rule {index}", path)
    unknown = sorted(set(entry) - KEYS)
    if unknown:
        raise RuleError(f"{path}: {name} has unknown keys {', '.join(unknown)}")
    if name not in RULE_NAMES:
        raise RuleError(f"{path}: unknown rule {name}")
    measure = _text(entry, "measure", name, path)
    source = _text(entry, "source", name, path)
    sense = _text(entry, "sense", name, path)
    if sense not in SENSES:
        raise RuleError(f"{path}: {name} has unknown sense '{sense}'")

    # limit and unit
    limit = entry.get("limit")
    if sense in LIMITED_SENSES:
        if limit is None:
            raise RuleError(f"{path}: {name} has sense '{sense}' and no limit")
        if isinstance(limit, bool) or not isinstance(limit, (int, float)):
            raise RuleError(f"{path}: {name} has a limit that is not a number")
        limit = float(limit)
        unit = _text(entry, "unit", name, path)
    else:
        if limit is not None:
            raise RuleError(f"{path}: {name} has sense '{sense}', which takes no limit")
        unit = entry.get("unit", "")
        if not isinstance(unit, str):
            raise RuleError(f"{path}: {name} has a unit that is not text")
    return Rule(name, measure, limit, unit, sense, source)


def load_rules(path="rules/hardening.toml"):
    """Read the rule table into a dict of Rule by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot be read ({error.strerror or error})") from error
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not valid TOML ({error})") from error

    entries = table.get("rule")
    if not isinstance(entries, list) or not entries:
        raise RuleError(f"{path}: holds no [[rule]] entries")
    extra = sorted(set(table) - {"rule"})
    if extra:
        raise RuleError(f"{path}: unknown keys {', '.join(extra)}")

    rules = {}
    for index, entry in enumerate(entries, 1):
        rule = _rule(entry, index, path)
        if rule.name in rules:
            raise RuleError(f"{path}: {rule.name} is given twice")
        rules[rule.name] = rule

    missing = [name for name in RULE_NAMES if name not in rules]
    if missing:
        raise RuleError(f"{path}: missing rules {', '.join(missing)}")
    return rules
