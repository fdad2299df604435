"""Known answers for the segmenting of the convert record (benches/convert_seg.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import convert_seg  # noqa: E402


def test_phase_of_full_rate_segments():
    # bin 61 of 128 at 10 MS/s, 4 segments of 32: each segment advances 61*32/128 = 15.25 periods
    fin = 61 * 10e6 / 128
    phases = [convert_seg.segment_phase(fin, j, 32, 100e-9) for j in range(4)]
    assert phases == pytest.approx([0.0, 90.0, 180.0, 270.0], abs=1e-6)


def test_segments_join_into_the_continuous_record():
    n, k, b, fs = 64, 16, 29, 5e6
    fin = b * fs / n
    t0 = 37e-9  # any sample instant after the warm-up, the same in every segment
    whole = np.sin(2 * np.pi * fin * (t0 + np.arange(n) / fs))
    joined = np.concatenate([
        np.sin(2 * np.pi * fin * (t0 + np.arange(k) / fs) + np.radians(convert_seg.segment_phase(fin, j, k, 1 / fs)))
        for j in range(n // k)])
    assert joined == pytest.approx(whole, abs=1e-9)


def test_wrong_sign_of_phase_would_not_join():
    n, k, b, fs = 64, 16, 29, 5e6
    fin = b * fs / n
    whole = np.sin(2 * np.pi * fin * np.arange(n) / fs)
    joined = np.concatenate([
        np.sin(2 * np.pi * fin * np.arange(k) / fs - np.radians(convert_seg.segment_phase(fin, j, k, 1 / fs)))
        for j in range(n // k)])
    assert np.max(np.abs(joined - whole)) > 0.5


def test_data_file_without_a_column_fails(tmp_path):
    p = tmp_path / "convert.dat"
    p.write_text("time v(valid) v(dout0)\n0 0 0\n1e-9 1.2 0\n")
    with pytest.raises(SystemExit):
        convert_seg.load(str(p))


def test_garbled_data_file_fails(tmp_path):
    p = tmp_path / "convert.dat"
    names = " ".join(["time"] + [f"v({s})" for s in convert_seg.SIGNALS])
    p.write_text(names + "\n0 0 0 x\n")
    with pytest.raises(ValueError):
        convert_seg.load(str(p))


def test_pon_conv_read_from_the_logic(tmp_path):
    p = tmp_path / "ctrl.sv"
    p.write_text("module m #(\n    parameter int PON_CONV  = 17,   // x\n    parameter int WAKE_CONV = 4\n);\n")
    assert convert_seg.pon_conv(str(p)) == 17


@pytest.mark.parametrize("reader, other", [(convert_seg.pon_conv, "WAKE_CONV"),
                                           (convert_seg.pon_hold, "PON_CONV")])
def test_logic_parameter_missing_fails(tmp_path, reader, other):
    # a logic file without the parameter (only another one) must stop the bench
    p = tmp_path / "ctrl.sv"
    p.write_text(f"module m #(parameter int {other} = 4);\n")
    with pytest.raises(SystemExit):
        reader(str(p))


def test_pon_hold_read_from_the_logic(tmp_path):
    p = tmp_path / "ctrl.sv"
    p.write_text("module m #(\n    parameter int PON_CONV  = 17,\n    parameter int PON_HOLD  = 9   // x\n);\n")
    assert convert_seg.pon_hold(str(p)) == 9
    assert convert_seg.pon_conv(str(p)) == 17


def test_segment_length():
    # full rate: PON 8 -> valid after 11 conversions, 1 of margin, 32 codes, 1 to read: 45 x 100 ns
    assert convert_seg.segment_tstop("full", 32, 8, 0) == pytest.approx(4.5e-6)
    # the same with a hold of 5 conversions after the preset: 5 x 100 ns more
    assert convert_seg.segment_tstop("full", 32, 8, 5) == pytest.approx(5.0e-6)
    # half rate: one full-rate conversion (100 ns) first; PON 14 -> preset through
    # ceil(13 / 2) = 7 half-rate conversions, fill 2, 1 of margin, 16 codes, 1 to read (the
    # full-rate hold does not count at half rate)
    assert convert_seg.segment_tstop("half", 16, 14, 9) == pytest.approx(0.1e-6 + 27 * 0.2e-6)


def test_conversions_before_valid():
    assert convert_seg.conversions_before_valid("full", 14, 0) == 17
    assert convert_seg.conversions_before_valid("full", 14, 9) == 26
    assert convert_seg.conversions_before_valid("half", 14, 0) == 9
    assert convert_seg.conversions_before_valid("half", 13, 0) == 8
    assert convert_seg.conversions_before_valid("half", 14, 9) == 9
