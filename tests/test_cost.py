# Cost table tests

import pytest

from helda import cost

LOG = "Transient timepoints = 10\nTotal elapsed time (seconds) = {first} \nmore\nTotal elapsed time (seconds) = {last} \n"


def write_log(folder, relative, first, last):
    path = folder / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(LOG.format(first=first, last=last))
    return path


def test_last_elapsed_time_of_each_log_is_summed_by_bench(tmp_path):
    write_log(tmp_path, "helda/spec/margin/ss_sample_1/run.log", 1.0, 40.0)
    write_log(tmp_path, "helda/spec/margin/ss_sample_2/run.log", 2.0, 20.0)
    write_log(tmp_path, "helda/spec/access/tt/run.log", 5.0, 180.0)
    totals, runs = cost.collect(tmp_path)
    assert totals[("helda", "margin")] == pytest.approx(60.0)
    assert runs[("helda", "margin")] == 2
    assert totals[("helda", "access")] == pytest.approx(180.0)
    text = cost.table(totals, runs)
    assert text.splitlines()[2].startswith("| helda | access | 1 | 3.0 |")
    assert "| all | | 3 | 4.0 |" in text


def test_command_bench_logs_deeper_in_a_run_count_once_a_folder(tmp_path):
    write_log(tmp_path, "helda/spec/model/tt_vdd_0.9/stack.log", 0.0, 3.0)
    write_log(tmp_path, "helda/spec/model/tt_vdd_0.9/timing.log", 0.0, 4.0)
    totals, runs = cost.collect(tmp_path)
    assert totals[("helda", "model")] == pytest.approx(7.0)
    assert runs[("helda", "model")] == 1


def test_folder_without_logs_fails(tmp_path):
    (tmp_path / "helda" / "spec").mkdir(parents=True)
    with pytest.raises(cost.CostError):
        cost.collect(tmp_path)


def test_garbled_elapsed_time_fails(tmp_path):
    path = tmp_path / "helda/spec/leakage/ff/run.log"
    path.parent.mkdir(parents=True)
    path.write_text("Total elapsed time (seconds) = 1.2.3e\n")
    with pytest.raises(cost.CostError):
        cost.collect(tmp_path)
