# -----------------------------------------------------------------------------
# pool.py    Parallel map of runs over joblib workers
# -----------------------------------------------------------------------------

import os

from joblib import Parallel, delayed, parallel_config


def workers():
    value = os.environ.get("ADCURRA_JOBS", "")
    if not value:
        return len(os.sched_getaffinity(0))
    if not value.isdigit() or int(value) < 1:
        raise ValueError(f"ADCURRA_JOBS must be a positive count, not {value!r}")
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
    raise ValueError(f"unknown backend {backend!r}; use loky or dask")
