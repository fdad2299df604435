"""Known answers for the power bench's choice of DC input (benches/power.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import power  # noqa: E402


def test_bench_input_margins():
    # 1.25 mV: every stage takes D = 0, residues 2.5 ... 80 mV
    assert power.ideal_residues(1.25e-3) == pytest.approx([2.5e-3, 5e-3, 10e-3, 20e-3, 40e-3, 80e-3])
    assert power.threshold_margins(1.25e-3) == pytest.approx(
        [78.75e-3, 77.5e-3, 75e-3, 70e-3, 60e-3, 40e-3, 80e-3])
    assert min(power.threshold_margins(power.VIN)) >= power.MARGIN


def test_old_input_lies_near_stage_2_threshold():
    # +0.12375 V: stage 1 takes D = +1, its residue -72.5 mV lies 7.5 mV from -VR/4
    res = power.ideal_residues(0.12375)
    assert res[0] == pytest.approx(-72.5e-3)
    assert power.threshold_margins(0.12375)[1] == pytest.approx(7.5e-3)
    assert min(power.threshold_margins(0.12375)) < power.MARGIN


def test_negative_input_takes_d_minus_one():
    # -0.1 V: D = -1, residue 2 (-0.1) + 0.32 = +0.12 V (a swapped sign would give -0.52 V)
    assert power.ideal_residues(-0.1)[0] == pytest.approx(0.12)
    assert power.threshold_margins(-0.1)[0] == pytest.approx(0.02)


def test_flash_margin_after_stage_6():
    assert power.margin_to_next(0.150, 6) == pytest.approx(0.010)
    assert power.margin_to_next(0.150, 5) == pytest.approx(0.070)


@pytest.mark.parametrize("vin", [0.32, -0.35, float("nan")])
def test_input_outside_the_range_fails(vin):
    with pytest.raises(ValueError):
        power.threshold_margins(vin)
