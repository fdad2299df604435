"""Known answers for the settle bench's runner (benches/settle_run.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import settle_run  # noqa: E402

FULL_LOG = """full stage 1 conversion 0: settled 0.3199 V (CM 0.597 V), run 0.3198 V (CM 0.596 V), error 0.1 mV
Total CPU time (seconds) = 250.5
err_full_mv = 0.1003
err_full_stage2_mv = 0.126
cm_diff_mv = 3.5
"""
HALF_LOG = """half amp2 conversion 0: settled 0.3198 V, run 0.3196 V, error 0.2 mV
err_half_mv = 0.2953
cm_diff_mv = 14.25
"""


def test_figures_of_both_decks_combine():
    full = settle_run.figures(FULL_LOG, settle_run.FIGURES["full"], "full")
    half = settle_run.figures(HALF_LOG, settle_run.FIGURES["half"], "half")
    got = settle_run.combine(full, half)
    assert got == {"err_full_mv": pytest.approx(0.1003), "err_full_stage2_mv": pytest.approx(0.126),
                   "err_half_mv": pytest.approx(0.2953), "cm_diff_mv": pytest.approx(14.25)}


def test_cm_diff_is_the_larger_either_way():
    full = {"err_full_mv": 1, "err_full_stage2_mv": 2, "cm_diff_mv": 7.4}
    half = {"err_half_mv": 3, "cm_diff_mv": 3.1}
    assert settle_run.combine(full, half)["cm_diff_mv"] == 7.4
    assert settle_run.combine(dict(full, cm_diff_mv=3.1), dict(half, cm_diff_mv=7.4))["cm_diff_mv"] == 7.4


def test_a_deck_that_printed_no_figure_fails():
    log = "full stage 1 conversion 0: ...\nsettle_full: 3 readings failed; no figure printed\n"
    with pytest.raises(SystemExit):
        settle_run.figures(log, settle_run.FIGURES["full"], "full")


def test_a_missing_figure_fails():
    with pytest.raises(SystemExit):
        settle_run.figures("err_half_mv = 0.3\n", settle_run.FIGURES["half"], "half")


@pytest.mark.parametrize("value", ["nan", "1e9x", "-0.2", "inf"])
def test_a_garbled_or_negative_figure_fails(value):
    with pytest.raises(SystemExit):
        settle_run.figures(f"err_half_mv = {value}\ncm_diff_mv = 1\n", settle_run.FIGURES["half"], "half")


def test_a_figure_printed_twice_fails():
    with pytest.raises(SystemExit):
        settle_run.figures(HALF_LOG + "err_half_mv = 0.1\n", settle_run.FIGURES["half"], "half")


def test_header_and_netlist_follow_the_title():
    text = settle_run.compose("settle_x: title\n.param a=1\n.end\n", "/h/head.spice", "/n/cells.spice")
    assert text.splitlines() == ["settle_x: title", ".include /h/head.spice", ".include /n/cells.spice",
                                 ".param a=1", ".end"]


def test_a_deck_without_title_fails():
    with pytest.raises(SystemExit):
        settle_run.compose("* comment first\n.end\n", "h", "n")


def test_the_decks_print_the_figures_the_runner_reads():
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    for mode, deck in settle_run.DECKS.items():
        text = open(os.path.join(root, deck)).read()
        for name in settle_run.FIGURES[mode]:
            assert f'echo "{name} = $&' in text
        assert "no figure printed" in text


def test_the_decks_control_uses_their_params():
    """.control repeats tk, w and s as numbers: they must match the deck's .param line, and the
    warm-up must be a whole number of the slow phase source's periods (w a multiple of s)."""
    import re
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    for deck in settle_run.DECKS.values():
        text = open(os.path.join(root, deck)).read()
        m = re.search(r"^\.param tk=([0-9.]+)n w=(\d+) s=1$", text, re.M)
        assert m, deck
        tk, w = float(m.group(1)) * 1e-9, int(m.group(2))
        s = int(re.search(r"^alterparam s=(\d+)$", text, re.M).group(1))
        assert w % s == 0
        for got_w, got_tk in re.findall(r"^let tsw = 16\*(\d+)\*([0-9.e-]+)$", text, re.M):
            assert int(got_w) == w and float(got_tk) == pytest.approx(tk)
        ticks = re.findall(r"^let tk = (?:(\d+)\*)?([0-9.e-]+)$", text, re.M)
        assert [(int(a or 1), pytest.approx(float(b))) for a, b in ticks] == [(1, tk), (s, tk)]
        assert re.findall(r"^let dt = (?:(\d+)\*)?0\.05e-9$", text, re.M) == ["", str(s)]
        # each tran's stop: the warm-up and 104 (full) or 96 (half) ticks at its stretch
        stops = re.findall(r"^let tstop = 16\*(\d+)\*([0-9.e-]+) \+ (\d+)\*(?:(\d+)\*)?([0-9.e-]+)$", text, re.M)
        assert [(int(a), int(d or 1)) for a, _, _, d, _ in stops] == [(w, 1), (w, s)]
