"""Known answers for the spectrum reader (meas/spectrum.py)."""
import math

import numpy as np
import pytest

from meas.spectrum import RecordError, sfdr_db, sndr_db


def tone(n, k, amp, phase=0.3):
    return amp * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


def test_one_spur_sets_both_figures():
    # signal 1.0 at bin 61, one spur 0.01 at bin 17: 40.0 dB each, dc offset ignored
    x = 128 + tone(128, 61, 1.0) + tone(128, 17, 0.01, 1.1)
    assert sndr_db(x, 61) == pytest.approx(40.0, abs=1e-6)
    assert sfdr_db(x, 61) == pytest.approx(40.0, abs=1e-6)


def test_noise_adds_up_but_spur_is_the_largest():
    # two spurs of 0.01 and 0.005: SNDR = 10log(1/(1e-4+0.25e-4)) = 39.03 dB, SFDR 40 dB
    x = tone(128, 61, 1.0) + tone(128, 17, 0.01) + tone(128, 40, 0.005)
    assert sndr_db(x, 61) == pytest.approx(-10 * math.log10(1.25e-4), abs=1e-6)
    assert sfdr_db(x, 61) == pytest.approx(40.0, abs=1e-6)


def test_largest_spur_found_in_either_order():
    a = tone(128, 61, 1.0) + tone(128, 3, 0.02) + tone(128, 50, 0.01)
    b = tone(128, 61, 1.0) + tone(128, 3, 0.01) + tone(128, 50, 0.02)
    assert sfdr_db(a, 61) == pytest.approx(20 * math.log10(50), abs=1e-6)
    assert sfdr_db(b, 61) == pytest.approx(20 * math.log10(50), abs=1e-6)


def test_amplitude_factor_of_two_moves_six_db():
    x1 = tone(128, 61, 1.0) + tone(128, 9, 0.01)
    x2 = tone(128, 61, 2.0) + tone(128, 9, 0.01)
    assert sndr_db(x2, 61) - sndr_db(x1, 61) == pytest.approx(6.0206, abs=1e-3)


def test_ideal_8bit_quantiser_near_theory():
    # 0.6 Vpp of 0.64 V full scale (-0.56 dBFS), 8 bits: about 6.02*8 + 1.76 - 0.56 = 49.4 dB
    n, k = 1024, 503
    v = 0.3 * np.sin(2 * np.pi * k * np.arange(n) / n + 0.1)
    codes = np.clip(np.floor(v / 0.0025) + 128, 0, 255)
    assert sndr_db(codes, k) == pytest.approx(49.4, abs=0.6)


def test_wrong_bin_gives_a_low_figure():
    x = tone(128, 61, 1.0) + tone(128, 17, 0.01)
    assert sndr_db(x, 17) < -30


@pytest.mark.parametrize("bad", [[], [1.0] * 4, [0.0, float("nan")] * 64])
def test_garbled_record_fails(bad):
    with pytest.raises(RecordError):
        sndr_db(bad, 61)


def test_bin_not_coprime_or_out_of_range_fails():
    x = tone(128, 61, 1.0)
    for k in (64, 0, 70, 32):
        with pytest.raises(RecordError):
            sndr_db(x, k)


def test_no_signal_fails():
    with pytest.raises(RecordError):
        sfdr_db(np.zeros(128), 61)
