import subprocess

import numpy as np
import pytest

from uvdrop.errors import UvdropError
from uvdrop.raw import read_vectors

RC_DECK = """* uvdrop raw reader test: a step into 1 kohm and 1 fF
v1 a 0 pwl(0 0 10p 0 11p 0.7)
r1 a b 1k
c1 b 0 1f
.control
set num_threads=1
tran 0.05p 20p 0 0.05p
write rc.raw v(a) v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    (folder / "rc.sp").write_text(RC_DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, check=True)
    return folder / "rc.raw"


@pytest.mark.ngspice
def test_rc_step_reads_back_at_one_time_constant(rc_raw):
    time, vectors = read_vectors(rc_raw, ["v(a)", "V(B)"])
    assert set(vectors) == {"v(a)", "V(B)"}

    # by hand: a ramp of one time constant leaves 0.7/e at its end, and one more time constant
    # takes the rest of the way down by a factor of e
    at_ramp_end = 0.7 * np.exp(-1.0)
    at = np.interp(12e-12, time, vectors["V(B)"])
    assert at == pytest.approx(0.7 - (0.7 - at_ramp_end) * np.exp(-1.0), abs=2e-3)
    assert vectors["v(a)"][-1] == pytest.approx(0.7)


@pytest.mark.ngspice
def test_a_vector_the_file_does_not_hold_fails(rc_raw):
    with pytest.raises(UvdropError, match=r"holds no vector v\(c\)"):
        read_vectors(rc_raw, ["v(b)", "v(c)"])


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(UvdropError, match="wrote no raw file"):
        read_vectors(tmp_path / "none.raw", ["v(b)"])


def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("Title: garbled\nNo. Variables: two\n")
    with pytest.raises(UvdropError, match="does not read"):
        read_vectors(path, ["v(b)"])


@pytest.mark.ngspice
def test_a_cut_raw_file_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: len(data) - 100])
    with pytest.raises(UvdropError):
        read_vectors(path, ["v(b)"])
