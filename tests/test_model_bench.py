import pytest

import model


def test_worst_draw_is_the_lowest_sndr_in_either_order():
    assert model.worst_draw({1: 59.4, 2: 58.1, 3: 59.9}) == (2, 58.1)
    assert model.worst_draw({1: 58.1, 2: 59.4, 3: 59.9}) == (1, 58.1)
    assert model.worst_draw({1: 59.9, 2: 59.4, 3: 58.1}) == (3, 58.1)


def test_no_draws_fail():
    with pytest.raises(ValueError):
        model.worst_draw({})
