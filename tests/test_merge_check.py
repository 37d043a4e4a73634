# ---------------------------------------------------------------------------
# test_merge_check.py   merged against finger-by-finger figures
# ---------------------------------------------------------------------------
import pytest

from kitharv import merge_check

HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, side, name, text):
    path = folder / side / name / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(HEADER + text)
    return path


# ---- known answers ---------------------------------------------------------

def test_difference_is_merged_less_fingers(tmp_path):
    write_run(tmp_path, "merged", "limiter", "limiter_onset,tt,1.6903,V,layout\nlimiter_onset,ff_hot,1.5640,V,layout\n")
    write_run(tmp_path, "fingers", "limiter", "limiter_onset,ff_hot,1.5528,V,layout\nlimiter_onset,tt,1.6903,V,layout\n")
    lines = merge_check.compare_folders(tmp_path)
    assert [line[:2] for line in lines] == [("limiter_onset", "tt"), ("limiter_onset", "ff_hot")]
    assert lines[0][4] == pytest.approx(0)
    assert lines[1][2:5] == pytest.approx((1.5640, 1.5528, 0.0112))
    assert "| limiter_onset | ff_hot | 1.564 | 1.5528 | +0.0112 | V |" in merge_check.table(lines)


def test_every_block_is_compared(tmp_path):
    write_run(tmp_path, "merged", "bias", "bias_startup,tt,0.9999,,layout\n")
    write_run(tmp_path, "fingers", "bias", "bias_startup,tt,1.0001,,layout\n")
    write_run(tmp_path, "merged", "por", "por_release,tt,1.3914,V,layout\n")
    write_run(tmp_path, "fingers", "por", "por_release,tt,1.3900,V,layout\n")
    lines = merge_check.compare_folders(tmp_path)
    assert [line[0] for line in lines] == ["bias_startup", "por_release"]
    assert lines[0][4] == pytest.approx(-0.0002)
    assert lines[1][4] == pytest.approx(0.0014)


def test_both_ends_of_a_3sigma_row_are_kept(tmp_path):
    where = '"ff_hot, 3sigma of 16 samples"'
    path = write_run(tmp_path, "merged", "mismatch",
                     f"limiter_onset_mismatch,{where},1.5381,V,configured\nlimiter_onset_mismatch,{where},1.5896,V,configured\n")
    values = merge_check.read_values(path)
    assert values[("limiter_onset_mismatch", "ff_hot, 3sigma of 16 samples")][0] == pytest.approx(1.5381)
    assert values[("limiter_onset_mismatch", "ff_hot, 3sigma of 16 samples, value 2")][0] == pytest.approx(1.5896)


# ---- refused inputs --------------------------------------------------------

def test_missing_fingers_run_is_named(tmp_path):
    write_run(tmp_path, "merged", "por", "por_release,tt,1.3914,V,layout\n")
    with pytest.raises(merge_check.CheckError, match="fingers/por/spec/values.csv: no such values file"):
        merge_check.compare_folders(tmp_path)


def test_place_in_one_run_only_is_refused(tmp_path):
    write_run(tmp_path, "merged", "por", "por_release,tt,1.3914,V,layout\npor_release,ff_hot,1.39,V,layout\n")
    write_run(tmp_path, "fingers", "por", "por_release,tt,1.3900,V,layout\n")
    with pytest.raises(merge_check.CheckError, match="por: por_release at ff_hot is in one run"):
        merge_check.compare_folders(tmp_path)


def test_garbled_value_is_named(tmp_path):
    path = write_run(tmp_path, "merged", "por", "por_release,tt,nan-ish,V,layout\n")
    with pytest.raises(merge_check.CheckError, match="values.csv:2: value 'nan-ish' is not a number"):
        merge_check.read_values(path)


def test_empty_folder_fails(tmp_path, capsys):
    assert merge_check.main([str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().err
