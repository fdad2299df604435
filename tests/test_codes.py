"""Known answers for the code reader (meas/codes.py)."""
import numpy as np
import pytest

from meas.codes import CodeError, read_codes, rising_edge

T = 100e-9
VDD = 1.2


def waves(codes, t_valid=1e-6, lose_valid_at=None, dt=1e-9):
    """Registered outputs: code k appears at t_valid + k T, with 100 ps edges sampled at dt."""
    t = np.arange(0, t_valid + (len(codes) + 1) * T, dt)
    k = np.floor((t - t_valid) / T).astype(int)
    valid = np.where(k >= 0, VDD, 0.0)
    if lose_valid_at is not None:
        valid = np.where(t >= lose_valid_at, 0.0, valid)
    code = np.where(k >= 0, np.asarray(codes)[np.clip(k, 0, len(codes) - 1)], 0)
    bits = [np.where((code >> i) & 1, VDD, 0.0) for i in range(8)]
    return t, valid, bits


def test_codes_read_back_in_order():
    codes = [0, 255, 1, 128, 127, 200, 3, 77]
    t, valid, bits = waves(codes)
    assert list(read_codes(t, valid, bits, T, len(codes), VDD)) == codes


def test_skip_moves_the_start():
    codes = [10, 20, 30, 40]
    t, valid, bits = waves(codes)
    assert list(read_codes(t, valid, bits, T, 2, VDD, skip=2)) == [30, 40]


def test_bit_order_is_lsb_first():
    t, valid, bits = waves([1, 128])
    assert list(read_codes(t, valid, bits, T, 2, VDD)) == [1, 128]


def test_edge_time_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    assert rising_edge(t, np.array([0.0, 0.0, 1.2]), 0.6) == pytest.approx(1.5)


def test_lost_valid_fails():
    t, valid, bits = waves([1, 2, 3, 4], lose_valid_at=1e-6 + 2.2 * T)
    with pytest.raises(CodeError):
        read_codes(t, valid, bits, T, 4, VDD)


def test_record_too_short_fails():
    t, valid, bits = waves([1, 2, 3])
    with pytest.raises(CodeError):
        read_codes(t, valid, bits, T, 8, VDD)


def test_missing_bit_or_no_valid_fails():
    t, valid, bits = waves([1, 2])
    with pytest.raises(CodeError):
        read_codes(t, valid, bits[:7], T, 2, VDD)
    with pytest.raises(CodeError):
        read_codes(t, np.zeros_like(t), bits, T, 2, VDD)
    with pytest.raises(CodeError):
        read_codes(t, valid, [b[:-1] for b in bits], T, 2, VDD)
