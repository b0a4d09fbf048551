# Hardening rule table

from pathlib import Path

import pytest

from hiward.rules import RULE_NAMES, RuleError, load_rules

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules" / "hardening.toml"
CASES = ROOT / "tests" / "cases"

# limits of the specification's rule table
SPECIFIED = {
    "HW.TAP": (2.0, "um", "max"),
    "HW.CNT": (2.0, "contacts", "min"),
    "HW.RAIL": (0.60, "um", "min"),
    "HW.RING": (2.0, "contacts", "closed"),
    "HW.BAND": (None, "", "never shared"),
    "HW.NWELL": (None, "", "never shared"),
    "HW.SEP": (2.5, "um", "min"),
    "HW.STACK": (3.0, "MOS", "max"),
}


@pytest.fixture(scope="module")
def rules():
    print(f"reading {TABLE.relative_to(ROOT)}")
    return load_rules(TABLE)


def test_every_rule_has_the_specified_limit(rules):
    assert sorted(rules) == sorted(RULE_NAMES)
    for name, (limit, unit, sense) in SPECIFIED.items():
        rule = rules[name]
        print(f"{name}: {rule.sense} {rule.limit} {rule.unit}")
        assert (rule.limit, rule.unit, rule.sense) == (limit, unit, sense)
        assert rule.measure and rule.source


def test_sources_cite_the_talk_by_section(rules):
    for rule in rules.values():
        assert "Development of a Hardened 150nm Standard Cell Library" in rule.source
        assert "Circuit Level" in rule.source or "Layout Level" in rule.source
        assert ".txt" not in rule.source and "/" not in rule.source


def test_sensitive_nodes_include_buffer_nets(rules):
    measure = rules["HW.SEP"].measure
    for words in ("storage loops", "clock", "reset", "enable", "stored value", "multiplexer", "feedback voter"):
        assert words in measure


def test_default_path_is_the_rule_table(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert load_rules()["HW.TAP"].limit == 2.0


@pytest.mark.parametrize("name, inside, outside", [
    ("HW.TAP", 2.0, 2.01),
    ("HW.STACK", 3, 4),
    ("HW.CNT", 2, 1),
    ("HW.RAIL", 0.60, 0.59),
    ("HW.SEP", 2.5, 2.49),
])
def test_values_just_past_each_limit_fail(rules, name, inside, outside):
    rule = rules[name]
    assert rule.holds(inside)
    assert not rule.holds(outside)


def test_rules_without_a_bound_refuse_a_value(rules):
    for name in ("HW.RING", "HW.BAND", "HW.NWELL"):
        with pytest.raises(RuleError, match=name):
            rules[name].holds(1.0)


@pytest.mark.parametrize("case, words", [
    ("rules_garbled.toml", "not valid TOML"),
    ("rules_missing_rule.toml", "missing rules HW.STACK"),
    ("rules_bad_sense.toml", "HW.SEP has unknown sense 'at least'"),
    ("rules_no_limit.toml", "HW.TAP has sense 'max' and no limit"),
])
def test_broken_tables_fail_naming_the_file(case, words):
    print(f"loading {case}")
    with pytest.raises(RuleError) as caught:
        load_rules(CASES / case)
    message = str(caught.value)
    print(message)
    assert case in message
    assert words in message


def test_missing_table_fails_naming_the_file(tmp_path):
    path = tmp_path / "nothing.toml"
    with pytest.raises(RuleError, match="nothing.toml"):
        load_rules(path)


def test_limit_on_a_sense_without_one_fails(tmp_path):
    text = TABLE.read_text().replace(
        'sense = "never shared"', 'limit = 1\nsense = "never shared"', 1)
    path = tmp_path / "shared_limit.toml"
    path.write_text(text)
    with pytest.raises(RuleError, match="shared_limit.toml: HW.BAND .* takes no limit"):
        load_rules(path)


def test_duplicate_rule_fails(tmp_path):
    text = TABLE.read_text()
    first = text.index("[[rule]]")
    second = text.index("[[rule]]", first + 1)
    path = tmp_path / "twice.toml"
    path.write_text(text + "\n" + text[first:second])
    with pytest.raises(RuleError, match="twice.toml: HW.TAP is given twice"):
        load_rules(path)
