import math

import pytest

from fesmixcells.sizing import dac
from fesmixcells.sizing.dac import DacError

SPREAD = 0.01


@pytest.mark.parametrize("code, cells", [
    (0, set()),
    (7, {"B4", "B2", "B1"}),
    (8, {"T1"}),
    (63, {"T1", "T2", "T3", "T4", "T5", "T6", "T7", "B4", "B2", "B1"}),
])
def test_cells_on_at_a_code(code, cells):
    assert dac.cells_on(code) == cells


@pytest.mark.parametrize("code", [-1, 64, 1.0, True, "3", None])
def test_bad_code_is_refused(code):
    with pytest.raises(DacError, match="is not a whole number from 0 to 63"):
        dac.cells_on(code)


def test_dnl_sigma_against_hand_figures():
    steps = dac.dnl_sigma(SPREAD)
    assert len(steps) == dac.CODES - 1
    # 0 to 1 turns B1 on; 3 to 4 turns B4 on and B2, B1 off; 7 to 8 turns T1 on and all three binary cells off
    assert steps[0] == pytest.approx(SPREAD)
    assert steps[3] == pytest.approx(math.sqrt(7) * SPREAD)
    assert steps[7] == pytest.approx(math.sqrt(15) * SPREAD)


def test_worst_step_is_the_binary_carry_in_either_order():
    steps = dac.dnl_sigma(SPREAD)
    for order in (steps, steps[::-1]):
        assert max(order) == pytest.approx(math.sqrt(15) * SPREAD)
    worst = [code for code, step in enumerate(steps) if step == pytest.approx(math.sqrt(15) * SPREAD)]
    assert worst == list(range(7, 63, 8))


def test_zero_spread_gives_zero_steps():
    assert dac.dnl_sigma(0) == [0.0] * (dac.CODES - 1)
    assert dac.dnl_sigma(0.0) == [0.0] * (dac.CODES - 1)


@pytest.mark.parametrize("spread", [-1e-12, -0.01, math.nan, math.inf, -math.inf, "0.01", None])
def test_bad_spread_is_refused(spread):
    with pytest.raises(DacError, match="is not a finite number of zero or more"):
        dac.dnl_sigma(spread)


def test_bool_spread_is_refused():
    with pytest.raises(DacError):
        dac.dnl_sigma(True)
