import math

import pytest

from zebwire.geometry import LengthError, lengths


@pytest.mark.parametrize("value", [2, 2.0, 0.0, -1.5, 1e-9])
def test_numbers_are_lengths(value):
    lengths("cell", w=value)


@pytest.mark.parametrize("value", ["2u", "2", True, False, None, math.nan, math.inf, -math.inf, [2.0]])
def test_anything_else_is_refused_by_name_and_unit(value):
    with pytest.raises(LengthError) as refused:
        lengths("cell", w=2.0, l=value)
    assert str(refused.value).startswith(f"cell: l = {value!r} is not a length in um")
