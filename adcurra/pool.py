# -----------------------------------------------------------------------------
# pool.py    Parallel map of runs over joblib workers
# -----------------------------------------------------------------------------

import os
import re
import signal

from joblib import Parallel, delayed, parallel_config


class PoolError(Exception):
    pass


class Terminated(Exception):
    pass


# SIGTERM
def stop_on_sigterm():
    """Turn SIGTERM into Terminated in the main thread; gives back the handler it replaced.

    Inside a Parallel call joblib meets the exception, aborts, and loky kills
    its workers with their children.
    """
    return signal.signal(signal.SIGTERM, _terminate)


def _terminate(signum, frame):
    # Ignore any later SIGTERM, which would otherwise cut short the abort that kills the workers.
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    raise Terminated("stopped by SIGTERM")


# workers
def workers():
    value = os.environ.get("ADCURRA_JOBS", "")
    if not value:
        return len(os.sched_getaffinity(0))
    if not re.fullmatch(r"[0-9]+", value) or int(value) < 1:
        raise PoolError(f"ADCURRA_JOBS must be a positive count, not {value!r}")
    return int(value)


def pmap(function, items, backend="loky"):
    """function over items, in order, on local processes or a dask cluster."""
    items = list(items)
    if backend == "loky":
        jobs = min(workers(), len(items))
        if jobs <= 1:
            return [function(item) for item in items]
        return Parallel(n_jobs=jobs, backend="loky")(delayed(function)(item) for item in items)
    if backend == "dask":
        # joblib runs on the client that dask.distributed made current
        from dask.distributed import Client
        client = Client(os.environ.get("ADCURRA_DASK"))
        try:
            with parallel_config(backend="dask"):
                return Parallel(n_jobs=-1)(delayed(function)(item) for item in items)
        finally:
            client.close()
    raise PoolError(f"unknown backend {backend!r}; use loky or dask")
