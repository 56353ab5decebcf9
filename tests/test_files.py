import pytest

from conftest import snapshot
from uvdrop import files
from uvdrop.errors import UvdropError


def test_json_reading(tmp_path):
    with pytest.raises(UvdropError, match="missing arc result"):
        files.read_json(tmp_path / "A-Y.json", "arc result")
    (tmp_path / "A-Y.json").write_text('{"cell": "INVx1",')
    with pytest.raises(UvdropError, match="garbled arc result"):
        files.read_json(tmp_path / "A-Y.json", "arc result")


def test_write_atomic_leaves_only_the_named_file(tmp_path):
    files.write_atomic(tmp_path / "a" / "b.lib", "library (b) {\n}\n")
    files.write_atomic(tmp_path / "a" / "b.lib", "library (c) {\n}\n")
    assert snapshot(tmp_path) == {"a/b.lib": b"library (c) {\n}\n"}


def test_write_atomic_takes_bytes(tmp_path):
    files.write_atomic(tmp_path / "a.png", b"\x89PNG\r\n\x1a\n")
    assert snapshot(tmp_path) == {"a.png": b"\x89PNG\r\n\x1a\n"}
