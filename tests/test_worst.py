import math

import pytest

from lepstep import MeasurementError
from lepstep.worst import highest, lowest


@pytest.mark.parametrize("values", [[0.45, 0.39], [0.39, 0.45]])
def test_lowest_in_both_orders(values):
    assert lowest(values) == 0.39


@pytest.mark.parametrize("values", [[0.45, 0.39], [0.39, 0.45]])
def test_highest_in_both_orders(values):
    assert highest(values) == 0.45


@pytest.mark.parametrize("pick", [lowest, highest])
@pytest.mark.parametrize("values", [[math.nan, 0.39], [0.39, math.nan]])
def test_nan_refused(pick, values):
    with pytest.raises(MeasurementError, match="NaN"):
        pick(values)


@pytest.mark.parametrize("pick", [lowest, highest])
def test_empty_refused(pick):
    with pytest.raises(MeasurementError, match="no values"):
        pick([])
