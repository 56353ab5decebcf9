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
    if isinstance(text, bytes):
        temporary.write_bytes(text)
    else:
        temporary.write_text(text)
    os.replace(temporary, path)


def write_json(path, data):
    write_atomic(path, json.dumps(data, indent=1, sort_keys=True) + "\n")


def read_text(path, what="file"):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise UvdropError(f"missing {what} {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise UvdropError(f"cannot read {what} {path}: {getattr(error, 'strerror', None) or error}") from None


def read_json(path, what="file"):
    text = read_text(path, what)
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise UvdropError(f"garbled {what} {path}: {error}") from None
