# ----------------------------------------------------------------------
# test_runtimes.py  Simulation cost read from bench logs
# ----------------------------------------------------------------------
import pytest

from towerwordram import runtimes

LOG = """
No. of Data Rows : 9001
Total analysis time (seconds) = 120.5
Total iterations = 40000
Transient iterations = 39990
Accepted timepoints = 9000
Rejected timepoints = 12
"""


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_one_log_gives_its_figures():
    figures = runtimes.parse_log(LOG)
    assert figures == {"seconds": 120.5, "iterations": 40000, "accepted": 9000}


def test_samples_add_up_and_points_stay_apart(tmp_path):
    write_log(tmp_path / "access" / "tt", LOG)
    write_log(tmp_path / "access" / "ss", LOG.replace("120.5", "60"))
    write_log(tmp_path / "snm" / "ss_temp_105" / "sample_1", "Total analysis time (seconds) = 1\nTotal iterations = 10\n")
    write_log(tmp_path / "snm" / "ss_temp_105" / "sample_2", "Total analysis time (seconds) = 3\nTotal iterations = 30\n")
    totals = runtimes.collect(tmp_path)
    assert totals[("access", "tt")]["seconds"] == 120.5
    assert totals[("access", "ss")]["seconds"] == 60
    assert totals[("snm", "ss_temp_105")]["seconds"] == 4
    assert totals[("snm", "ss_temp_105")]["runs"] == 2
    rows = runtimes.table(totals)
    assert "| access | tt | 1 | 2.0 | 9000 | 40000 |" in rows
    assert rows[-1].startswith("| all | | 4 | 3.1 |")


def test_log_without_rusage_fails(tmp_path):
    write_log(tmp_path / "sleep" / "tt", "No. of Data Rows : 9001\nAccepted timepoints = 9000\n")
    with pytest.raises(runtimes.LogError):
        runtimes.collect(tmp_path)
    assert runtimes.main([str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    with pytest.raises(runtimes.LogError):
        runtimes.collect(tmp_path)
    assert runtimes.main([]) == 2
