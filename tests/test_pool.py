# -----------------------------------------------------------------------------
# test_pool.py    Worker count, SIGTERM and the end of running workers
# -----------------------------------------------------------------------------

import os
import signal
import subprocess
import sys

import pytest

from adcurra.pool import PoolError, Terminated, pmap, stop_on_sigterm, workers

from test_ngspice import ROOT, alive, fake_install, wait_for


# =============================================================================
# Worker count
# =============================================================================

@pytest.mark.parametrize("value", ["two", "0", "-1", "1.5", " 3", "³"])
def test_garbled_job_count_fails(monkeypatch, value):
    monkeypatch.setenv("ADCURRA_JOBS", value)
    with pytest.raises(PoolError, match=f"not {value!r}"):
        workers()
    with pytest.raises(PoolError):
        pmap(abs, [-1, -2])


@pytest.mark.parametrize("value", [None, ""])
def test_unset_job_count_takes_every_core(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("ADCURRA_JOBS", raising=False)
    else:
        monkeypatch.setenv("ADCURRA_JOBS", value)
    assert workers() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("value, count", [("1", 1), ("3", 3)])
def test_job_count_is_taken(monkeypatch, value, count):
    monkeypatch.setenv("ADCURRA_JOBS", value)
    assert workers() == count


def test_unknown_backend_fails(monkeypatch):
    monkeypatch.setenv("ADCURRA_JOBS", "1")
    with pytest.raises(PoolError, match="unknown backend 'threads'"):
        pmap(abs, [-1], backend="threads")


def test_sequential_map_keeps_order(monkeypatch):
    monkeypatch.setenv("ADCURRA_JOBS", "1")
    assert pmap(abs, [-3, 1, -2]) == [3, 1, 2]


# =============================================================================
# SIGTERM
# =============================================================================

def test_sigterm_raises_terminated_once():
    previous = stop_on_sigterm()
    try:
        with pytest.raises(Terminated, match="SIGTERM"):
            os.kill(os.getpid(), signal.SIGTERM)

        # a second SIGTERM during the abort is ignored
        assert signal.getsignal(signal.SIGTERM) is signal.SIG_IGN
        os.kill(os.getpid(), signal.SIGTERM)
    finally:
        signal.signal(signal.SIGTERM, previous)


BUILD = """
import sys
from functools import partial
from adcurra import ngspice, pool
pool.stop_on_sigterm()
settings = ngspice.Settings(cache=sys.argv[1], runs=sys.argv[2])
jobs = [ngspice.Run("sleep", f"* stand-in run {n}\\n.end\\n", {"out.txt": (["x"], 1)}) for n in range(4)]
try:
    pool.pmap(partial(ngspice.run, settings=settings, simulator_id=ngspice.simulator_digest()), jobs)
except pool.Terminated as error:
    print(f"adcurra: error: {error}", file=sys.stderr)
    sys.exit(3)
"""


@pytest.mark.parametrize("jobs", [1, 2])
def test_sigterm_ends_workers_and_their_runs(tmp_path, jobs):
    binary = fake_install(tmp_path, "fake_ngspice_sleep")
    runs = tmp_path / "runs"
    env = dict(os.environ, PYTHONPATH=ROOT, ADCURRA_JOBS=str(jobs),
               PATH=f"{binary.parent}{os.pathsep}{os.environ['PATH']}")
    build = subprocess.Popen([sys.executable, "-c", BUILD, str(tmp_path / "cache"), str(runs)],
                             cwd=tmp_path, env=env, stderr=subprocess.PIPE, text=True)
    started = []
    try:
        assert wait_for(lambda: len(list(runs.glob("*/pids"))) == jobs)
        for path in runs.glob("*/pids"):
            started += [int(word) for word in path.read_text().split()]

        build.send_signal(signal.SIGTERM)
        _, err = build.communicate(timeout=30)
        assert build.returncode == 3, err
        assert "adcurra: error: stopped by SIGTERM" in err

        # ngspice runs and the loky workers that started them
        assert wait_for(lambda: not any(alive(pid) for pid in started))
        assert len(list(runs.glob("*/pids"))) == jobs
    finally:
        if build.poll() is None:
            build.kill()
            build.wait()
        for pid in started:
            if pid != build.pid and alive(pid):
                os.kill(pid, signal.SIGKILL)


def _cube(value):
    return value ** 3


def test_dask_backend_keeps_order_as_loky(monkeypatch):
    # no ADCURRA_DASK: the client starts a cluster of local processes
    monkeypatch.delenv("ADCURRA_DASK", raising=False)
    monkeypatch.setenv("ADCURRA_JOBS", "2")
    items = [3, -1, 4, 1, -5]

    assert pmap(_cube, items, "dask") == pmap(_cube, items, "loky") == [27, -1, 64, 1, -125]
