"""Tests of the KLayout layout build."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "scripts" / "klayout_build.sh"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout"


def need_klayout():
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    if not KIT_KLAYOUT.is_dir():
        pytest.fail(f"{KIT_KLAYOUT} is missing; set PDK_ROOT")


def make_layout(folder, klayout_path):
    """Start make's tile target into a folder of its own, in this tree."""
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path), TMPDIR="/tmp")
    return subprocess.Popen(
        ["make", "--no-print-directory", "-B", f"LAYOUT_BUILD={folder}", f"KLAYOUT_KIT=KLAYOUT_PATH={klayout_path}",
         f"{folder}/lk_tile.gds"],
        cwd=ROOT, env=environ_without_make(environment), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def environ_without_make(environment):
    return {key: value for key, value in environment.items() if not key.startswith("MAKE")}


def test_two_builds_at_once_both_draw(tmp_path):
    need_klayout()
    print("starting two tile builds at once")
    folders = [tmp_path / "first", tmp_path / "second"]
    runs = [make_layout(folder, KIT_KLAYOUT) for folder in folders]
    outputs = [run.communicate(timeout=300)[0] for run in runs]
    for folder, run, output in zip(folders, runs, outputs):
        assert run.returncode == 0, output
        assert "ERROR" not in output, output
        assert (folder / "lk_tile.gds").stat().st_size > 10000
    # The GDS holds its time of writing, so only the sizes are compared.
    sizes = [(folder / "lk_tile.gds").stat().st_size for folder in folders]
    assert sizes[0] == sizes[1]


def test_build_without_pcell_library_fails(tmp_path):
    need_klayout()
    print("building with an empty KLAYOUT_PATH")
    empty = tmp_path / "no_kit"
    empty.mkdir()
    folder = tmp_path / "layout"
    folder.mkdir()
    # An old GDS must not survive a failed build.
    (folder / "lk_tile.gds").write_bytes(b"stale")
    run = make_layout(folder, empty)
    output = run.communicate(timeout=300)[0]
    assert run.returncode != 0, output
    assert not (folder / "lk_tile.gds").exists()
    assert "wrote no" in output


def test_error_in_log_fails(tmp_path):
    need_klayout()
    output = tmp_path / "out.gds"
    run = subprocess.run([str(WRAPPER), str(output), "-zz", "-rd", f"output={output}", "-r",
                          str(ROOT / "tests/cases/klayout_error.py")],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "reported an error" in run.stderr
    assert not output.exists()


def test_wrapper_needs_arguments():
    run = subprocess.run([str(WRAPPER)], capture_output=True, text=True)
    assert run.returncode == 2
