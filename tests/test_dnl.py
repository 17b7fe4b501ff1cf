import pytest

from measure import dnl

LSB = 1.2 / 128


def test_exact_width_has_zero_dnl():
    assert dnl.code_width_dnl(0.9, 0.9 + LSB, LSB) == pytest.approx(0)


def test_known_widths():
    assert dnl.code_width_dnl(0.9, 0.9 + 2 * LSB, LSB) == pytest.approx(1.0)
    assert dnl.code_width_dnl(0.9, 0.9 + 0.5 * LSB, LSB) == pytest.approx(-0.5)
    assert dnl.code_width_dnl(0.9 + LSB, 0.9, LSB) == pytest.approx(-2.0)


def test_worst_in_both_orders():
    assert dnl.worst([0.1, -0.4, 0.3]) == -0.4
    assert dnl.worst([0.3, -0.4, 0.1]) == -0.4
    assert dnl.worst([0.2, -0.1]) == 0.2
    assert dnl.worst([-0.1, 0.2]) == 0.2


def test_missing_input_fails():
    with pytest.raises(ValueError):
        dnl.worst([])
    with pytest.raises(ValueError):
        dnl.code_width_dnl(0.9, 0.91, 0)
