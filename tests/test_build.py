import json
import os
import subprocess
import sys

from benchrun import ROOT
from klomp import cli
from klomp.cells import CELLS
from klomp.kit import KlompError


def klomp(arguments, folder, **environment):
    return subprocess.run([sys.executable, "-m", "klomp.cli", *arguments], cwd=folder,
                          capture_output=True, text=True, timeout=300,
                          env={**os.environ, **environment})


def make(target, gds_dir, environment=None, **variables):
    # The venv is taken as built, so a touched pyproject.toml never starts pip here
    settings = [f"{name}={value}" for name, value in {"GDS_DIR": gds_dir, **variables}.items()]
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "-o", "build/venv/.done",
                           *settings, str(target)],
                          capture_output=True, text=True, timeout=300,
                          env={**os.environ, **(environment or {})})


def klomp_lines(stderr):
    return [line for line in stderr.splitlines() if line.startswith("klomp:")]


def test_cell_writes_its_report(tmp_path):
    out = tmp_path / "ipg_cell.gds"

    run = klomp(["cell", "ipg_cell", "-o", str(out)], tmp_path)

    assert run.returncode == 0, run.stderr
    assert sorted(tmp_path.iterdir()) == [out, tmp_path / "ipg_cell.json"]
    report = json.loads((tmp_path / "ipg_cell.json").read_text())
    assert report == json.loads(run.stdout)
    assert report["gds"] == str(out)


def test_cell_output_must_be_gds(tmp_path):
    run = klomp(["cell", "ipg_cell", "-o", str(tmp_path / "ipg_cell.json")], tmp_path)

    assert run.returncode == 2
    assert len(run.stderr.splitlines()) == 1, run.stderr
    assert ".gds" in run.stderr
    assert list(tmp_path.iterdir()) == []


def test_cell_without_kit_leaves_nothing(tmp_path):
    run = klomp(["cell", "ipg_cell", "-o", str(tmp_path / "ipg_cell.gds")], tmp_path,
                PDK_ROOT="/nonexistent")

    assert run.returncode == 2
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert "/nonexistent" in lines[0]
    assert list(tmp_path.iterdir()) == []


def test_cell_failing_after_its_layout_leaves_nothing(tmp_path, monkeypatch, capsys):
    build = CELLS["ipg_cell"]

    def build_then_fail(out, kit):
        build(out, kit=kit)
        assert out.is_file()
        raise KlompError("port VDD was not drawn")

    monkeypatch.setitem(CELLS, "ipg_cell", build_then_fail)

    status = cli.main(["cell", "ipg_cell", "-o", str(tmp_path / "ipg_cell.gds")])

    assert status == 2
    assert capsys.readouterr().err.splitlines() == ["klomp: port VDD was not drawn"]
    assert list(tmp_path.iterdir()) == []


def test_make_builds_layout_and_report(tmp_path):
    target = tmp_path / "ipg_cell.gds"

    run = make(target, tmp_path)

    assert run.returncode == 0, run.stderr
    assert sorted(tmp_path.iterdir()) == [target, tmp_path / "ipg_cell.json"]
    assert json.loads((tmp_path / "ipg_cell.json").read_text())["gds"] == str(target)


def test_make_without_kit_leaves_nothing(tmp_path):
    target = tmp_path / "gds" / "ipg_cell.gds"

    run = make(target, tmp_path / "gds", {"PDK_ROOT": "/nonexistent"})

    assert run.returncode != 0
    lines = klomp_lines(run.stderr)
    assert len(lines) == 1, run.stderr
    assert "/nonexistent" in lines[0]
    assert list((tmp_path / "gds").iterdir()) == []


def test_make_deletes_a_partial_layout(tmp_path):
    # a stand-in klomp that writes part of its output and then fails
    broken = tmp_path / "klomp"
    broken.write_text('#!/bin/sh\necho partial > "$4"\necho "klomp: broken" >&2\nexit 2\n')
    broken.chmod(0o755)
    target = tmp_path / "gds" / "ipg_cell.gds"

    run = make(target, tmp_path / "gds", KLOMP=broken)

    assert run.returncode != 0
    assert klomp_lines(run.stderr) == ["klomp: broken"]
    assert list((tmp_path / "gds").iterdir()) == []
