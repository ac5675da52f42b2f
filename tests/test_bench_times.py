import os

import pytest

from biax import bench_times


def make_run(root, name, start, seconds):
    run = root / "spec" / name
    run.mkdir(parents=True)
    command = run / "run.log.cmd"
    log = run / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_runs_in_order_of_start(tmp_path):
    make_run(tmp_path, "stream/tt", 1000.0, 240.0)
    make_run(tmp_path, "offset/tt", 1030.0, 12.0)
    make_run(tmp_path, "gap/ss_hot", 1010.0, 300.0)
    runs = bench_times.run_times(tmp_path)
    assert [name for name, _, _ in runs] == ["stream/tt", "gap/ss_hot", "offset/tt"]
    assert [start for _, start, _ in runs] == pytest.approx([0, 10, 30])
    assert [seconds for _, _, seconds in runs] == pytest.approx([240, 300, 12])
    summary = bench_times.report(runs).splitlines()[-1]
    assert summary == "3 runs, 9.2 core-minutes of simulation in 5.2 minutes"


def test_missing_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimesError, match="does not exist"):
        bench_times.run_times(tmp_path / "nothing")


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "stream").mkdir(parents=True)
    with pytest.raises(bench_times.TimesError, match="no run"):
        bench_times.run_times(tmp_path)
    assert bench_times.main([str(tmp_path)]) == 1
