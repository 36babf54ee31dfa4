import pytest

from kurstack.layout import LayoutError, run_magic


def script(tmp_path, body):
    path = tmp_path / "cell.tcl"
    path.write_text(f"load cell\n{body}\nsave cell\ngds write {tmp_path / 'cell.gds'}\nquit -noprompt\n")
    return path


def test_clean_script_runs(tmp_path):
    run_magic(script(tmp_path, "box values 0 0 100 100\npaint metal1"), tmp_path / "run", "cell")
    assert (tmp_path / "cell.gds").is_file()


def test_unknown_layer_fails(tmp_path):
    with pytest.raises(LayoutError, match="Unrecognized layer"):
        run_magic(script(tmp_path, "box values 0 0 100 100\npaint nokitlayer"), tmp_path / "run", "cell")


def test_missing_subcell_fails(tmp_path):
    with pytest.raises(LayoutError, match="couldn't be read"):
        run_magic(script(tmp_path, "getcell nosuchcell child 0 0 parent 0 0"), tmp_path / "run", "cell")


def test_failed_command_fails(tmp_path):
    with pytest.raises(LayoutError):
        run_magic(script(tmp_path, "no_such_command 1 2"), tmp_path / "run", "cell")
