import pytest

from scaft import rules


def test_table_holds_to_the_kit():
    assert rules.against_kit(rules.load()) == []


@pytest.mark.parametrize("case", ["equal_kit", "max_equal_kit", "digibnd_equal", "endcap_from_deck"])
def test_values_at_the_kit_pass(cases, case):
    assert rules.against_kit(rules.load(cases / "rules" / f"{case}.toml")) == []


@pytest.mark.parametrize("case, words", [
    ("below_kit", "below the kit's 0.11"),
    ("max_above_kit", "above the kit's 20"),
    ("digibnd_below", "below the kit's 0.31"),
    ("exact_differs", "differs from the kit's fixed 0.16"),
    ("unknown_name", "states no such rule"),
])
def test_values_past_the_kit_fail(cases, case, words):
    faults = rules.against_kit(rules.load(cases / "rules" / f"{case}.toml"))
    assert len(faults) == 1 and words in faults[0]


@pytest.mark.parametrize("case, words", [
    ("garbled", "not readable as TOML"),
    ("duplicate", "given twice"),
    ("non_numeric", "no positive numeric value"),
    ("unknown_field", "unknown fields"),
    ("missing_value", "lacks ['value']"),
    ("no_such_file", "no such rule table"),
])
def test_bad_tables_are_refused(cases, case, words):
    with pytest.raises(rules.RuleError, match=words.replace("[", r"\[").replace("]", r"\]")):
        rules.load(cases / "rules" / f"{case}.toml")


def test_a_rule_the_table_lacks_is_refused():
    with pytest.raises(rules.RuleError, match="does not hold"):
        rules.Rules()["Gat.zz"]


def test_kit_decks_missing(tmp_path):
    with pytest.raises(rules.RuleError, match="can't be read"):
        rules.against_kit(rules.load(), tmp_path)
