# ---------------------------------------------------------------------------
# test_rise_slopes.py   largest slope held, from known runs
# ---------------------------------------------------------------------------
import pytest

from kitharv import rise_slopes


def write_run(folder, name, text):
    run = folder / name
    run.mkdir()
    (run / "run.log").write_text(text)
    return run


RUN_LOG = """Note: Compatibility modes selected: hs a
vout_before_v = 1.2009
vout_v = 1.1852
vout_v = 1.2375
fast_max_v = 1.2375
fast_slope_mv_us = 30
"""


def test_run_record_reads_corner_load_slope_and_both_ends(tmp_path):
    run = write_run(tmp_path, "ss_cold_dfast_1e-05_iload_5e-06", RUN_LOG)
    assert rise_slopes.run_record(run) == ("ss_cold", pytest.approx(5e-6), 30.0, 1.1852, 1.2375)


def test_run_record_takes_the_ends_in_either_order(tmp_path):
    swapped = RUN_LOG.replace("vout_v = 1.1852\nvout_v = 1.2375", "vout_v = 1.2375\nvout_v = 1.1852")
    run = write_run(tmp_path, "tt_dfast_1e-05_iload_0", swapped)
    assert rise_slopes.run_record(run)[3:] == (1.1852, 1.2375)


@pytest.mark.parametrize("text", [
    RUN_LOG.replace("vout_v = 1.2375\n", ""),                    # one end missing
    RUN_LOG.replace("fast_slope_mv_us = 30\n", ""),              # no slope
    RUN_LOG.replace("vout_v = 1.2375", "vout_v = nan"),          # no figure
    RUN_LOG.replace("vout_v = 1.2375", "vout_v = 1.23x5"),       # garbled
    "",                                                          # empty log
])
def test_run_record_refuses_a_broken_log(tmp_path, text):
    run = write_run(tmp_path, "tt_dfast_1e-05_iload_0", text)
    with pytest.raises(rise_slopes.SlopeError):
        rise_slopes.run_record(run)


def test_run_record_refuses_a_folder_without_its_settings(tmp_path):
    run = write_run(tmp_path, "tt_iload_0", RUN_LOG)
    with pytest.raises(rise_slopes.SlopeError):
        rise_slopes.run_record(run)


def test_run_record_refuses_a_missing_log(tmp_path):
    run = tmp_path / "tt_dfast_1e-05_iload_0"
    run.mkdir()
    with pytest.raises(rise_slopes.SlopeError):
        rise_slopes.run_record(run)


RUNS = [(10.0, 1.19, 1.22), (30.0, 1.18, 1.24), (60.0, 1.18, 1.258), (100.0, 1.18, 1.2762)]


@pytest.mark.parametrize("runs", [RUNS, RUNS[::-1]])
def test_largest_slope_held_in_either_order(runs):
    assert rise_slopes.largest_holding_slope(runs) == 60.0


def test_a_miss_below_stops_the_range():
    # held at 60 mV/us but not at 30: the range ends at 10
    runs = [(10.0, 1.19, 1.22), (30.0, 1.13, 1.24), (60.0, 1.18, 1.25)]
    assert rise_slopes.largest_holding_slope(runs) == 10.0


def test_a_low_vout_misses_as_a_high_one_does():
    assert rise_slopes.largest_holding_slope([(10.0, 1.139, 1.2)]) is None
    assert rise_slopes.largest_holding_slope([(10.0, 1.14, 1.26)]) == 10.0


def test_table_groups_by_corner_and_load():
    records = [("tt", 0.0, 30.0, 1.19, 1.23), ("tt", 0.0, 100.0, 1.19, 1.27),
               ("ss_cold", 2e-5, 30.0, 1.18, 1.25), ("ss_cold", 2e-5, 100.0, 1.18, 1.259)]
    rows = rise_slopes.table(records)
    assert rows[("tt", 0.0)][0] == 30.0
    assert rows[("ss_cold", 2e-5)][0] == 100.0
