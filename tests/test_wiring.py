import pytest

from fesmixcells.geometry import GeometryError
from fesmixcells.wiring import cuts, parallel, strap


def test_strap_against_a_hand_count():
    # 20 um by 2 um of metal 3 is 10 squares at 47 mohm
    assert strap("m3", 20000, 2000) == pytest.approx(0.47)
    assert strap("m3", 2000, 20000) == pytest.approx(0.0047)


def test_cuts_in_parallel_against_a_hand_count():
    assert cuts("via2", 10) == pytest.approx(0.341)
    assert cuts("via1", 1) == pytest.approx(4.5)
    assert parallel(2.0, 2.0) == pytest.approx(1.0)


@pytest.mark.parametrize("call", [lambda: strap("nokit", 1, 1), lambda: strap("m1", 0, 1), lambda: strap("m1", 1, -1),
                                  lambda: cuts("via9", 1), lambda: cuts("via1", 0), lambda: cuts("via1", 1.5),
                                  lambda: parallel(), lambda: parallel(1.0, 0.0)])
def test_unknown_layer_or_empty_count_is_refused(call):
    with pytest.raises(GeometryError):
        call()
