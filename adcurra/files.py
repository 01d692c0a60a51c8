# -----------------------------------------------------------------------------
# files.py    Output files rewritten only when their text changes
# -----------------------------------------------------------------------------

import os


def write_if_changed(path, text):
    """Leave an equal file untouched, so that its time and the cache keys that read it hold."""
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    if os.path.isfile(path):
        with open(path) as handle:
            if handle.read() == text:
                return
    with open(path, "w") as handle:
        handle.write(text)
