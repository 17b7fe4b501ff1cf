import pytest

from model import energy, parameters

UNIT = 1e-15
VREF = 0.3


def three_bit(vref=VREF):
    """Units 4, 2, 1 and a termination 1 on VREF, top precharged to VCM, deciding code 101."""
    voltages = {"vref": vref, "vss": 0.0, "vcm": 1.2}
    bottoms = [["vref"] * 4,
               ["vss", "vref", "vref", "vref"],     # trial 4
               ["vss", "vss", "vref", "vref"],      # 4 kept, trial 2
               ["vss", "vref", "vss", "vref"],      # 2 returned, trial 1
               ["vref"] * 4]                        # reset
    tops = ["vcm", None, None, None, "vcm"]
    charge = energy.drawn_charge([4 * UNIT, 2 * UNIT, UNIT, UNIT], bottoms, tops, voltages)
    return energy.energy(charge, voltages), charge


def test_three_bit_hand_count():
    """Total 8C, no parasitic. Trial 4: the top falls V/2, and the 4C left on VREF take 4C x V/2 = 2CV.
    Trial 2: the top falls V/4, and the 2C on VREF take CV/2. Unit 2 back and unit 1 out: the top rises V/8; unit 2
    takes 2C x 7V/8 and the termination gives back C x V/8, 13CV/8 in all. Reset: units 4 and 1 take 5C x 3V/8 while
    units 2 and termination return 3C x 5V/8, nothing in all. Energy 33/8 C V^2 from VREF."""
    drawn, charge = three_bit()
    assert drawn == pytest.approx(33 / 8 * UNIT * VREF**2, rel=1e-9)
    assert charge["vcm"] == pytest.approx(0.0, abs=1e-24)


def test_energy_goes_with_the_square_of_the_reference():
    assert three_bit(2 * VREF)[0] == pytest.approx(4 * three_bit()[0], rel=1e-9)


def test_parasitic_on_the_top_changes_the_count():
    """Two units with 2C beside them: moving one to VSS drops the top by V/4, and the unit left on VREF takes
    C x V/4, half of what it takes with no parasitic."""
    voltages = {"vref": VREF, "vss": 0.0, "vcm": 1.2}
    steps = [["vref", "vref"], ["vss", "vref"]], ["vcm", None]
    assert energy.drawn_charge([UNIT, UNIT], *steps, voltages, parasitic=2 * UNIT)["vref"] == pytest.approx(UNIT * VREF / 4)
    assert energy.drawn_charge([UNIT, UNIT], *steps, voltages)["vref"] == pytest.approx(UNIT * VREF / 2)


def test_conversion_energy_is_positive_and_small():
    params = parameters.load()
    drawn = energy.mean_conversion_energy(params, levels=64)
    assert 0 < drawn["vref2"] < drawn["vref1"] < 1e-12


@pytest.mark.parametrize("bottoms, tops", [
    ([["vref", "vref"]], ["vcm"]),
    ([["vref", "vref"], ["vss", "vref"]], [None, None]),
    ([["vref", "vref"], ["vss"]], ["vcm", None]),
    ([["vref", "vref"], ["vss", "vdd"]], ["vcm", None]),
])
def test_bad_sequence_fails(bottoms, tops):
    with pytest.raises(ValueError):
        energy.drawn_charge([UNIT, UNIT], bottoms, tops, {"vref": VREF, "vss": 0.0, "vcm": 1.2})
