import subprocess
from pathlib import Path

import pytest

from uvdrop.cli import main
from uvdrop.errors import UvdropError
from uvdrop.psij import bench, noise


def one_bit(rise_offset=40e-12, fall_offset=45e-12):
    rising, falling = noise.one_bit_edges()
    return {
        "rise": {"input_start": rising.start, "t_m": rising.start + rise_offset},
        "fall": {"input_start": falling.start, "t_m": falling.start + fall_offset},
    }


def test_output_edges_follow_the_input_edges_of_their_direction():
    bits = [0, 1, 1, 0, 1]
    lead, bit = noise.LEAD_TIME, noise.BIT_TIME

    rise = bench.output_instants(bits, one_bit(), "rise")
    fall = bench.output_instants(bits, one_bit(), "fall")

    assert rise == pytest.approx([lead + bit + 40e-12, lead + 4 * bit + 40e-12])
    assert fall == pytest.approx([lead + 3 * bit + 45e-12])


def test_an_output_edge_that_follows_the_other_input_edge_fails():
    swapped = one_bit()
    swapped["rise"]["input_start"], swapped["fall"]["input_start"] = swapped["fall"]["input_start"], swapped["rise"]["input_start"]
    with pytest.raises(UvdropError, match="does not follow"):
        bench.output_instants([0, 1, 0], swapped, "rise")
    with pytest.raises(UvdropError, match="no fall edge"):
        bench.output_instants([0, 1, 1], one_bit(), "fall")


@pytest.mark.parametrize("action", ["chain", "zero"])
def test_jitter_commands_refuse_an_unknown_corner(action, capsys):
    assert main(["psij", action, "--corner", "nokit"]) == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err


@pytest.mark.parametrize("fault", ["pmos_gm_sign", "first_harmonic_only", "slope_at_input"])
def test_each_jitter_fault_patch_says_what_it_is_and_applies_to_the_tree(fault):
    root = Path(__file__).resolve().parent.parent
    path = root / "tests" / "faults" / f"{fault}.patch"
    assert path.read_text().startswith("A deliberate test bug:")
    applied = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)], cwd=root, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "offset" not in applied.stdout and "fuzz" not in applied.stdout
