import subprocess
import sys

import klayout.db as db
import pytest

GOOD = ["device", "--dev", "nfet_01v8", "--w", "0.91", "--l", "0.4"]


def klomp(arguments, folder):
    # Run in the test folder, because the command caches devices under build/ of its working folder
    return subprocess.run([sys.executable, "-m", "klomp.cli", *arguments], cwd=folder,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("arguments, named", [
    (["--kit", "nokit", *GOOD], "nokit"),
    (["device", "--dev", "nfet_99", "--w", "0.91", "--l", "0.4"], "nfet_99"),
    (["device", "--dev", "nfet_01v8", "--w", "0.92", "--l", "0.4"], "w=0.92"),
    ([*GOOD, "--fingers", "abc"], "--fingers"),
], ids=["kit", "device", "size", "fingers"])
def test_bad_call(tmp_path, arguments, named):
    out = tmp_path / "out.gds"

    run = klomp([*arguments, "-o", str(out)], tmp_path)

    assert run.returncode != 0
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert named in lines[0]
    assert not out.exists()


def test_missing_output_folder(tmp_path):
    out = tmp_path / "missing" / "out.gds"

    run = klomp([*GOOD, "-o", str(out)], tmp_path)

    assert run.returncode != 0
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert "missing" in lines[0]
    assert not out.parent.exists()


def test_output_is_a_folder(tmp_path):
    out = tmp_path / "out"
    out.mkdir()

    run = klomp([*GOOD, "-o", str(out)], tmp_path)

    assert run.returncode != 0
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert "out" in lines[0]


def test_good_call(tmp_path):
    out = tmp_path / "x.gds"

    run = klomp([*GOOD, "--fingers", "3", "-o", str(out)], tmp_path)

    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name.startswith("nfet_01v8_w0p91_l0p4_f3")
