# ------------------------------------------------------------------
# files.py : atomic writes of generated files
# ------------------------------------------------------------------

import os
import tempfile


def write_atomic(path, writer):
    # The writer fills a temporary file beside the target, which is renamed
    # over it only when complete, so a failed run leaves no half-written file.
    folder = os.path.dirname(os.fspath(path)) or "."
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, suffix=os.path.splitext(os.fspath(path))[1])
    os.close(handle)
    try:
        writer(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def write_text(path, text):
    def writer(name):
        with open(name, "w", encoding="utf-8", newline="") as stream:
            stream.write(text)
    write_atomic(path, writer)
