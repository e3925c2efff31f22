import math

import pytest

from lobar.grover import Piece, bar_self_ph, describe, mean_distance, mutual_ph, path_ohm, path_ph, plate_ph
from lobar.measure import MeasureError


def test_bar_self_known_value():
    # 0.2 * 100 * (ln(200 / 12) + 0.5 + 0.2235 * 12 / 100)
    assert bar_self_ph(100, 10, 2) == pytest.approx(66.80, abs=0.01)


def test_equal_filaments_reduce_to_the_closed_form():
    closed = 0.2 * 100 * (math.asinh(10) - math.sqrt(1 + 0.01) + 0.1)
    assert closed == pytest.approx(41.865, abs=0.001)
    assert mutual_ph(100, 100, 0, 10) == pytest.approx(closed, rel=1e-9)


def test_mutual_adds_over_a_split_filament():
    whole = mutual_ph(30, 50, 5, 4)
    parts = mutual_ph(30, 20, 5, 4) + mutual_ph(30, 30, 25, 4)
    assert whole == pytest.approx(parts, rel=1e-9)


def test_mutual_is_symmetric_in_its_filaments():
    assert mutual_ph(30, 50, 5, 4) == pytest.approx(mutual_ph(50, 30, -5, 4), rel=1e-9)


def test_far_filaments_couple_weakly():
    assert mutual_ph(10, 10, 0, 1000) < 0.01 * mutual_ph(10, 10, 0, 1)


def test_plate_follows_the_kit_model():
    assert plate_ph(30, 30) == pytest.approx(0.353 * 30 + 0.486, rel=1e-9)


def test_opposed_currents_cancel_and_aiding_currents_add():
    out = Piece("metal5", 0, 0, 20, 0, 2)
    back = Piece("metal5", 20, 3, 0, 3, 2)
    aiding = Piece("metal5", 0, 3, 20, 3, 2)
    single = out.self_ph()
    mutual = mutual_ph(20, 20, 0, mean_distance(out, back))
    assert path_ph([out, back]) == pytest.approx(2 * single - 2 * mutual, rel=1e-9)
    assert path_ph([out, aiding]) == pytest.approx(2 * single + 2 * mutual, rel=1e-9)


def test_pieces_at_right_angles_do_not_couple():
    first = Piece("metal5", 0, 0, 10, 0, 1)
    second = Piece("metal5", 10, 0, 10, 10, 1)
    assert path_ph([first, second]) == pytest.approx(first.self_ph() + second.self_ph(), rel=1e-12)


def test_stacked_pieces_couple_through_the_layer_height():
    lower = Piece("metal3", 0, 0, 10, 0, 2)
    upper = Piece("metal5", 10, 0, 0, 0, 2)
    distance = mean_distance(lower, upper)
    assert distance == pytest.approx(7.785 - 4.745, rel=0.05)
    expected = lower.self_ph() + upper.self_ph() - 2 * mutual_ph(10, 10, 0, distance)
    assert path_ph([lower, upper]) == pytest.approx(expected, rel=1e-9)


def test_mean_distance_of_facing_strips_follows_the_closed_form():
    # two thin strips of width a facing each other d apart:
    # ln g = (d/a)^2 ln d + (1 - (d/a)^2) ln(a^2 + d^2) / 2 + 2 (d/a) atan(a/d) - 3/2
    a, d = 20.0, 10.37 - 7.785
    closed = math.exp((d / a) ** 2 * math.log(d) + 0.5 * (1 - (d / a) ** 2) * math.log(a * a + d * d)
                      + 2 * (d / a) * math.atan(a / d) - 1.5)
    upper = Piece("topmetal1", 0, 0, 20, 0, a)
    lower = Piece("metal5", 20, 0, 0, 0, a)
    assert mean_distance(upper, lower) == pytest.approx(closed, rel=0.03)


def test_wide_stacked_strips_keep_a_positive_loop():
    upper = Piece("topmetal1", 0, 0, 20, 0, 20)
    lower = Piece("metal5", 20, 0, 0, 0, 20)
    assert 0 < path_ph([upper, lower]) < min(upper.self_ph(), lower.self_ph())


def test_far_pieces_couple_at_their_middle_distance():
    first = Piece("metal1", 0, 0, 10, 0, 1)
    second = Piece("metal1", 0, 200, 10, 200, 1)
    assert mean_distance(first, second) == pytest.approx(200, rel=1e-4)


def test_tapped_piece_counts_a_third():
    plain = Piece("topmetal2", 0, 0, 0, 12, 4)
    tapped = Piece("topmetal2", 0, 0, 0, 12, 4, tapped=True)
    assert tapped.self_ph() == pytest.approx(plain.self_ph() / 3, rel=1e-12)
    assert path_ohm([plain]) == pytest.approx(0.011 * 3, rel=1e-12)


def test_describe_prints_the_figures():
    line = describe("cell", "name", [Piece("metal1", 0, 0, 5, 0, 1)])
    assert line.startswith("path cell name: 5.00 um, 1.00 um narrowest, metal1, ")
    assert line.endswith(" ohm")


@pytest.mark.parametrize("make", [
    lambda: bar_self_ph(0, 1, 1),
    lambda: mutual_ph(1, 1, 0, 0),
    lambda: Piece("metal9", 0, 0, 1, 0, 1),
    lambda: Piece("metal1", 0, 0, 1, 1, 1),
    lambda: Piece("metal1", 0, 0, 0, 0, 1),
    lambda: path_ph([]),
    lambda: path_ph([Piece("metal1", 0, 0, 1, 0, 1), Piece("metal1", 0, 0.5, 2, 0.5, 1)]),
])
def test_bad_input_fails(make):
    with pytest.raises(MeasureError):
        make()
