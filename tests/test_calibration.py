import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import calibration  # noqa: E402


def auto_icp(half, trim, scale=16):
    return min(63, (half * trim * scale + 64) >> 7)


def test_one_count_is_18p75_mhz():
    assert calibration.count_hz() == pytest.approx(18.75e6)
    assert calibration.edge_count(4.8e9) == 256
    assert calibration.edge_count(4.8e9 - 1e6) == 255


def test_difference_has_its_sign():
    assert calibration.count_difference(4.8e9 + 0.3e9, 4.8e9 - 0.3e9) == 32
    assert calibration.count_difference(4.8e9 - 0.3e9, 4.8e9 + 0.3e9) == -32


def test_phase_carries_one_count():
    assert calibration.edge_count(4.8e9 - 1e6, phase=0.5) == 256


@pytest.mark.parametrize("band, trim", [(0, 26), (6, 39), (7, 41)])
def test_whole_count_target_gives_the_auto_code(band, trim):
    difference = calibration.TARGET_QUARTERS[band] // 4
    assert 4 * difference == calibration.TARGET_QUARTERS[band]
    for half in range(4, 9):
        assert calibration.calibrated_icp(half, trim, 16, band, difference) == (auto_icp(half, trim), False)


def test_band_4_known_codes():
    # target 125 quarter counts: round(8 x 35 x 16 x 125 / (512 x 35)) = round(31.25), and half the measured
    # gain doubles the code
    assert calibration.calibrated_icp(8, 35, 16, 4, 35) == (31, False)
    assert calibration.calibrated_icp(8, 35, 16, 4, 70) == (16, False)
    assert calibration.calibrated_icp(4, 35, 16, 4, 70) == (8, False)
    assert calibration.calibrated_icp(8, 35, 16, 4, 17) == (63, True)
    assert calibration.calibrated_icp(8, 35, 16, 4, 18) == (61, False)


def test_clamps():
    assert calibration.calibrated_icp(8, 35, 16, 4, 0) == (63, True)
    assert calibration.calibrated_icp(8, 35, 16, 4, -3) == (63, True)
    assert calibration.calibrated_icp(4, 26, 16, 0, 2000) == (1, True)


@pytest.mark.parametrize("freq, phase", [(float("nan"), 0.0), (-1.0, 0.0), (4.8e9, 1.0), (4.8e9, -0.1)])
def test_garbled_count_inputs_fail(freq, phase):
    with pytest.raises(ValueError):
        calibration.edge_count(freq, phase=phase)
