import json
import subprocess
import sys

import pytest

from klomp import cli, files, pulse
from klomp.kit import KlompError


def klomp(arguments, folder):
    return subprocess.run([sys.executable, "-m", "klomp.cli", *arguments], cwd=folder,
                          capture_output=True, text=True, timeout=120)


def test_plan_written(tmp_path):
    run = klomp(["size", "ipg", "-o", "plan.json"], tmp_path)

    assert run.returncode == 0, run.stderr
    content = json.loads((tmp_path / "plan.json").read_text())
    assert content["groups"] == {"big": 14, "small": 6}
    assert round(content["lobes"][0]["planned_ratio"], 4) == 0.4361
    assert sorted(path.name for path in tmp_path.iterdir()) == ["plan.json"]


def test_help(tmp_path):
    run = klomp(["size", "--help"], tmp_path)
    assert run.returncode == 0
    assert "-o" in run.stdout
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("arguments, named", [
    (["size", "ipg", "-o", "missing/plan.json"], "missing"),
    (["size", "ipg", "-o", "plan.txt"], "plan.txt"),
    (["size", "ipg", "--slot", "1", "-o", "plan.json"], "--slot"),
    (["size", "nokit", "-o", "plan.json"], "nokit"),
    (["size", "ipg"], "-o"),
    (["size", "ipg", "-o", "/proc/plan.json"], "/proc"),
], ids=["missing folder", "suffix", "garbled option", "unknown design", "no output", "unwritable"])
def test_bad_call(tmp_path, arguments, named):
    run = klomp(arguments, tmp_path)

    assert run.returncode == 2
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert named in lines[0]
    assert run.stdout == ""
    assert list(tmp_path.iterdir()) == []


def test_output_is_a_folder(tmp_path):
    (tmp_path / "plan.json").mkdir()
    run = klomp(["size", "ipg", "-o", "plan.json"], tmp_path)
    assert run.returncode == 2
    assert len(run.stderr.splitlines()) == 1


def test_existing_plan_replaced_whole(tmp_path):
    target = tmp_path / "plan.json"
    target.write_text("old plan\n")

    assert cli.main(["size", "ipg", "-o", str(target)]) == 0
    assert json.loads(target.read_text())["slot_ns"] == 1.05
    assert sorted(path.name for path in tmp_path.iterdir()) == ["plan.json"]


def test_failed_plan_keeps_the_old_one(tmp_path, monkeypatch, capsys):
    target = tmp_path / "plan.json"
    target.write_text("old plan\n")

    def broken():
        raise KlompError("no slot width gives a band that fits")
    monkeypatch.setattr(pulse, "plan", broken)

    assert cli.main(["size", "ipg", "-o", str(target)]) == 2
    assert target.read_text() == "old plan\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["plan.json"]
    assert "band" in capsys.readouterr().err


def test_failed_write_leaves_no_temporary(tmp_path, monkeypatch):
    target = tmp_path / "plan.json"
    target.write_text("old plan\n")

    def refuse(source, destination):
        raise OSError(28, "No space left on device", str(destination))
    monkeypatch.setattr(files.os, "replace", refuse)

    assert cli.main(["size", "ipg", "-o", str(target)]) == 2
    assert target.read_text() == "old plan\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["plan.json"]
