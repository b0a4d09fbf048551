# The constraint table reader that the Verilog writer and the datasheet share

import pytest

from hiward.liberty import LibertyError, Table, constraint_entry

VALUES = [[0.01, 0.02, 0.03], [0.04, 0.05, -0.06], [0.07, 0.08, 0.09]]
FIRST = [0.0186, 0.174, 0.3294]
SECOND = [0.0186, 0.0966, 0.3294]


def templates(first, second):
    return {"grid": {"variable_1": first, "variable_2": second, "index_1": FIRST, "index_2": SECOND}}


def test_related_first_gives_index_1_as_the_related_slew():
    table = Table("rise_constraint", "grid", FIRST, SECOND, VALUES, 7)
    found = constraint_entry(table, templates("related_pin_transition", "constrained_pin_transition"), "case")
    assert found == (0.05, 0.174, 0.0966)


def test_constrained_first_gives_index_2_as_the_related_slew():
    table = Table("rise_constraint", "grid", FIRST, SECOND, VALUES, 7)
    found = constraint_entry(table, templates("constrained_pin_transition", "related_pin_transition"), "case")
    assert found == (0.05, 0.0966, 0.174)


def test_scalar_has_no_slews():
    table = Table("rise_constraint", "scalar", [], [], [[0.14]], 3)
    assert constraint_entry(table, {}, "case") == (0.14, None, None)


@pytest.mark.parametrize("names, index_2", [
    (("related_pin_transition", "input_net_transition"), SECOND),
    (("related_pin_transition", "related_pin_transition"), SECOND),
    (("related_pin_transition", None), SECOND),
    (("related_pin_transition", "constrained_pin_transition"), []),
], ids=["other_variable", "one_pin_twice", "no_variable_2", "no_index_2"])
def test_table_not_over_both_transitions_fails(names, index_2):
    table = Table("rise_constraint", "grid", FIRST, index_2, VALUES, 7)
    with pytest.raises(LibertyError, match=r"case:7: template 'grid' is not indexed by the related and the "
                                           r"constrained pin's transition"):
        constraint_entry(table, templates(*names), "case")


def test_missing_template_fails():
    table = Table("rise_constraint", "absent", FIRST, SECOND, VALUES, 9)
    with pytest.raises(LibertyError, match="case:9: template 'absent' is not indexed"):
        constraint_entry(table, {}, "case")
