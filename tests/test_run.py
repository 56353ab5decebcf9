import pytest

from uvdrop import spice

DECK = """* two ngspice processes of one Run
v1 a 0 1
r1 a 0 1k
.control
op
print v(a)
.endc
.end
"""


def test_runs_of_one_name_get_their_own_folders(tmp_path):
    first = spice.Run("R-tt_700mv_25c-INVx1-A-Y", tmp_path)
    second = spice.Run("R-tt_700mv_25c-INVx1-A-Y", tmp_path)
    assert first.folder != second.folder
    assert first.folder.parent == second.folder.parent == tmp_path
    assert first.folder.name.startswith("R-tt_700mv_25c-INVx1-A-Y-")

    (second.folder / "kept.txt").write_text("second\n")
    first.clean()
    assert not first.folder.exists()
    assert (second.folder / "kept.txt").read_text() == "second\n"


def test_a_run_does_not_delete_an_existing_folder_of_its_name(tmp_path):
    earlier = tmp_path / "R-tt_700mv_25c-INVx1-A-Y"
    earlier.mkdir()
    (earlier / "input_fall.out").write_text("earlier\n")
    spice.Run("R-tt_700mv_25c-INVx1-A-Y", tmp_path).clean()
    assert (earlier / "input_fall.out").read_text() == "earlier\n"


def test_clean_runs_keeps_the_folders_of_live_runs(tmp_path):
    live = spice.Run("live", tmp_path)
    finished = spice.Run("finished", tmp_path)
    finished_folder = finished.folder
    del finished
    older = tmp_path / "R-tt_700mv_25c-INVx1-A-Y"
    older.mkdir()

    removed, kept = spice.clean_runs(tmp_path)

    assert kept == [live.folder]
    assert sorted(removed) == sorted([finished_folder, older])
    assert live.folder.is_dir() and not finished_folder.exists() and not older.exists()
    live.clean()
    assert spice.clean_runs(tmp_path) == ([], [])


def test_clean_runs_without_a_run_folder(tmp_path):
    assert spice.clean_runs(tmp_path / "run") == ([], [])
    assert not (tmp_path / "run").exists()


def test_a_failed_run_keeps_its_folder_until_cleaned(tmp_path):
    run = spice.Run("failed", tmp_path)
    (run.folder / "input_rise.out").write_text("error\n")
    folder = run.folder
    assert spice.clean_runs(tmp_path) == ([], [folder])
    del run
    assert spice.clean_runs(tmp_path) == ([folder], [])


@pytest.mark.ngspice
def test_each_ngspice_process_has_its_own_folder(tmp_path):
    run = spice.Run("processes", tmp_path)
    folders = []
    for _ in range(2):
        returncode, errors, output = run.simulate(DECK, "deck")
        assert returncode == 0 and not errors, output
        folders.append(run.path("deck.out").parent)
    assert folders[0] != folders[1]
    assert all(folder.parent == run.folder for folder in folders)
    assert all((folder / "deck.sp").is_file() and (folder / "deck.out").is_file() for folder in folders)
    assert run.processes == 2
