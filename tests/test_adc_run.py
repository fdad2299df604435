"""Known answers for the run helper of the whole-converter benches (benches/adc_run.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import adc_run  # noqa: E402


def test_a_finished_run_is_not_stopped():
    log = "Circuit: convert\nNo. of Data Rows : 12000\n"
    assert adc_run.stopped(log) is None


def test_timestep_stop_is_found():
    log = "Warning: x\ntran simulation(s) aborted\nError: Timestep too small; time = 1.5e-07\n"
    assert adc_run.stopped(log) is not None


RC_DECK = """rc
v1 a 0 pulse(0 1 0 1n 1n 1u 2u)
r1 a b 1k
c1 b 0 1n
.control
tran 1n 20u
wrdata d.dat v(b)
.endc
.end
"""


def test_run_all_gives_each_run_its_cpu_time(tmp_path):
    folders = []
    for name in ("one", "two"):
        f = tmp_path / name
        f.mkdir()
        (f / "run.sp").write_text(RC_DECK)
        folders.append(str(f))
    cpu = adc_run.run_all(folders, "d.dat")
    assert len(cpu) == 2 and all(c >= 0 and c == c for c in cpu)


def test_run_all_fails_on_a_run_without_its_data(tmp_path):
    f = tmp_path / "bad"
    f.mkdir()
    (f / "run.sp").write_text(RC_DECK.replace("wrdata d.dat v(b)", "wrdata other.dat v(b)"))
    with pytest.raises(SystemExit):
        adc_run.run_all([str(f)], "d.dat")


def test_data_columns_by_name(tmp_path):
    p = tmp_path / "d.dat"
    p.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    t, c = adc_run.load(str(p), ["v(b)", "v(a)"])
    assert list(t) == [0, 1e-9] and list(c["v(a)"]) == [1, 3] and list(c["v(b)"]) == [2, 4]


def test_missing_column_fails(tmp_path):
    p = tmp_path / "d.dat"
    p.write_text("time v(a)\n0 1\n")
    with pytest.raises(SystemExit):
        adc_run.load(str(p), ["v(b)"])


def test_deck_writes_seventeen_digits_before_wrdata():
    # 9 digits print two time points less than 10 fs apart at a few us as one time; 17 digits
    # print every double so that it reads back as itself
    text = adc_run.deck("t", "h.spice", "c.spice", 6.25e-9, "vx x 0 0", 1e-6, ["v(x)"], "d.dat")
    lines = [ln.strip() for ln in text.splitlines()]
    assert "set numdgt=16" in lines
    assert lines.index("set numdgt=16") < next(i for i, ln in enumerate(lines) if ln.startswith("wrdata"))


def test_run_all_fails_on_a_run_that_exits_with_an_error(tmp_path):
    # no data file asked for (as the settle decks): a deck ngspice cannot run still fails
    f = tmp_path / "err"
    f.mkdir()
    (f / "run.sp").write_text(RC_DECK.replace("c1 b 0 1n", "c1 b 0 1n\nx9 b 0 nosuchcell"))
    with pytest.raises(SystemExit):
        adc_run.run_all([str(f)])


def test_run_all_without_a_data_file_passes_a_finished_run(tmp_path):
    f = tmp_path / "ok"
    f.mkdir()
    (f / "run.sp").write_text(RC_DECK)
    assert len(adc_run.run_all([str(f)])) == 1
