import hashlib
import json
import os
from functools import lru_cache
from pathlib import Path

from .errors import UvdropError


def file_digest(path):
    status = os.stat(path)
    return _file_digest(str(path), status.st_mtime_ns, status.st_size)


@lru_cache(maxsize=None)
def _file_digest(path, mtime_ns, size):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def write_json(path, data):
    write_atomic(path, json.dumps(data, indent=1, sort_keys=True) + "\n")


def read_json(path, what="file"):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise UvdropError(f"missing {what} {path}") from None
    except json.JSONDecodeError as error:
        raise UvdropError(f"garbled {what} {path}: {error}") from None
