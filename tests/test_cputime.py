import json
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cputime  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "cputime.py")


def test_folders_map_to_benches(tmp_path):
    run = tmp_path / "sugdsm" / "spec" / "settle" / "tt"
    run.mkdir(parents=True)
    (tmp_path / "ota1" / "lvs").mkdir(parents=True)
    assert cputime.place(run, tmp_path) == ("sugdsm", "settle")
    assert cputime.place(tmp_path / "ota1" / "lvs", tmp_path) == ("ota1", "lvs")
    assert cputime.place(tmp_path, tmp_path) is None
    assert cputime.place(tmp_path.parent, tmp_path) is None


def test_stat_line_with_spaces_in_the_name():
    fields = ["S"] + ["0"] * 10 + [str(3 * cputime.TICKS), str(cputime.TICKS)] + ["0"] * 6 + ["12345"]
    seconds, start = cputime.cpu_seconds("42 (ng spice) " + " ".join(fields))
    assert seconds == 4.0
    assert start == "12345"


def test_totals_add_up_by_bench():
    seen = {"1:1": ("sugdsm", "settle", 120.0), "2:1": ("sugdsm", "settle", 60.0),
            "3:1": ("sugdsm", "modulator", 600.0)}
    table = cputime.totals(seen)
    assert table[("sugdsm", "settle")] == [3.0, 2]
    assert table[("sugdsm", "modulator")] == [10.0, 1]


def test_watch_counts_a_busy_process(tmp_path):
    run = tmp_path / "root" / "cfg" / "spec" / "busy" / "tt"
    run.mkdir(parents=True)
    record = str(tmp_path / "record.json")
    watcher = subprocess.Popen([sys.executable, SCRIPT, "watch", str(tmp_path / "root"), record])
    busy = subprocess.Popen([sys.executable, "-c", "import time\nt=time.process_time()\nwhile time.process_time()-t<1.5: pass\ntime.sleep(0.6)"], cwd=run)
    busy.wait()
    watcher.terminate()
    assert watcher.wait(timeout=10) == 0
    with open(record) as handle:
        seen = json.load(handle)
    seconds = [value[2] for value in seen.values() if value[1] == "busy"]
    assert len(seconds) == 1 and 1.4 <= seconds[0] <= 2.0


def test_missing_or_empty_record_fails(tmp_path):
    assert cputime.report(str(tmp_path / "none.json")) == 1
    empty = tmp_path / "empty.json"
    empty.write_text("{}")
    assert cputime.report(str(empty)) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    assert cputime.report(str(garbled)) == 1
