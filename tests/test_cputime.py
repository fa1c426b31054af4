import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cputime  # noqa: E402


def make_run(root, bench, run, seconds):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


def test_times_are_grouped_by_bench(tmp_path):
    make_run(tmp_path, "settle", "tt", 120)
    make_run(tmp_path, "settle", "ss_cold", 300)
    make_run(tmp_path, "modulator", "tt", 900)
    times = cputime.run_times(tmp_path)
    assert sorted(times["settle"]) == [120, 300]
    assert times["modulator"] == [900]


def test_no_runs_fail(tmp_path, capsys):
    assert cputime.main(str(tmp_path)) == 1
