import subprocess
import sys

from spice import ROOT

from riolay.catalogue import PRIMITIVES

NAMES = [primitive.name for primitive in PRIMITIVES]


def build(*arguments):
    return subprocess.run([sys.executable, "-m", "riolay.build", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_list_prints_names():
    result = build("--list")

    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == NAMES


def test_list_with_folder_prints_names_and_writes_nothing(tmp_path):
    result = build("--list", tmp_path / "out")

    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == NAMES
    assert not (tmp_path / "out").exists()


def test_missing_folder_fails():
    result = build()

    assert result.returncode != 0
    assert "folder" in result.stderr


def test_build_writes_every_view(tmp_path):
    result = build(tmp_path)

    assert result.returncode == 0, result.stderr
    for name in NAMES:
        for view in ("gds", "spice", "lef"):
            path = tmp_path / f"{name}.{view}"
            assert path.is_file() and path.stat().st_size > 0, path
