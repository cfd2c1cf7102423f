# The watchdog and the CPU time of a run, with a stand-in for the ngspice binary

import stat
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from ivory_span.spice import ngspice
from ivory_span.spice.ngspice import NgspiceError


def stand_in(tmp_path: Path, body: str, monkeypatch) -> None:
    """A Python script in place of ngspice, run as 'ngspice -b deck.sp'."""
    script = tmp_path / "ngspice"
    script.write_text(f"#!{sys.executable}\n{body}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setattr(ngspice, "binary", lambda: script)


def run(tmp_path: Path, limit: float) -> ngspice.Run:
    return ngspice.run("* deck\n.end\n", tmp_path / "run", "", {}, "test deck", limit)


def test_watchdog_stops_a_run_past_its_limit(tmp_path, monkeypatch):
    stand_in(tmp_path, "import time\ntime.sleep(30)", monkeypatch)
    with pytest.raises(NgspiceError, match="test deck: ngspice was still running after its watchdog of 1 s"):
        run(tmp_path, 1.0)


def test_run_within_its_limit_passes(tmp_path, monkeypatch):
    stand_in(tmp_path, "import time\ntime.sleep(0.5)\nprint('point 0 value=1')", monkeypatch)
    assert run(tmp_path, 20.0).output == "point 0 value=1\n"


def test_cpu_is_the_runs_own(tmp_path, monkeypatch):
    # Half a second of CPU, then half a second asleep, which costs none
    stand_in(tmp_path, "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.5:\n"
                       "    pass\ntime.sleep(0.5)", monkeypatch)
    found = run(tmp_path, 20.0)
    print(f"cpu {found.cpu:.3f} s")
    assert 0.5 <= found.cpu < 0.9


def test_cpu_leaves_out_another_child_reaped_meanwhile(tmp_path, monkeypatch):
    # Another child burns a second of CPU and is reaped by a thread while the run sleeps
    stand_in(tmp_path, "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.5:\n"
                       "    pass\ntime.sleep(1.5)", monkeypatch)
    other = subprocess.Popen([sys.executable, "-c", "import time\nstart = time.process_time()\n"
                              "while time.process_time() - start < 1.0:\n    pass"])
    reaper = threading.Thread(target=other.wait)
    reaper.start()
    found = run(tmp_path, 20.0)
    reaper.join()
    print(f"cpu {found.cpu:.3f} s with another child of {1.0} s reaped meanwhile")
    assert 0.5 <= found.cpu < 0.9


@pytest.mark.parametrize("analyses, seconds", [(0, 120.0), (1, 122.0), (250, 620.0)])
def test_watchdog_grows_with_the_analyses(analyses, seconds):
    assert ngspice.watchdog(analyses) == pytest.approx(seconds)
