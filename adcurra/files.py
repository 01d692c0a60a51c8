# -----------------------------------------------------------------------------
# files.py    Output files written whole or not at all
# -----------------------------------------------------------------------------

import hashlib
import os
import tempfile


def write_atomic(path, data):
    """Text or bytes written to a temporary file beside path, then renamed over it."""
    folder = os.path.dirname(path) or "."
    os.makedirs(folder, exist_ok=True)
    handle, partial = tempfile.mkstemp(prefix=f".{os.path.basename(path)}.", dir=folder)
    try:
        with os.fdopen(handle, "wb" if isinstance(data, bytes) else "w") as stream:
            stream.write(data)
        # mkstemp makes the file private; give it the mode open() would
        os.chmod(partial, 0o666 & ~_umask())
        os.replace(partial, path)
    except BaseException:
        if os.path.lexists(partial):
            os.remove(partial)
        raise


def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def write_if_changed(path, text):
    """Leave an equal file untouched, so that its time and the cache keys that read it hold."""
    if os.path.isfile(path):
        with open(path) as handle:
            if handle.read() == text:
                return
    write_atomic(path, text)


def file_digest(path):
    """SHA-256 of a file's bytes."""
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.digest()
