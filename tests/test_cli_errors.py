import subprocess
import sys

import klayout.db as db
import pytest

from benchrun import ROOT
from klomp.devices import Variant, cache_key

GOOD = ["device", "--dev", "nfet_01v8", "--w", "0.91", "--l", "0.4"]


def klomp(arguments, folder):
    # Run in the test's own folder, which must hold nothing afterwards but the output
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

    assert run.returncode == 2
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert named in lines[0]
    assert list(tmp_path.iterdir()) == []


def test_missing_output_folder(tmp_path):
    out = tmp_path / "missing" / "out.gds"

    run = klomp([*GOOD, "-o", str(out)], tmp_path)

    assert run.returncode == 2
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert "missing" in lines[0]
    assert not out.parent.exists()


def test_output_is_a_folder(tmp_path):
    out = tmp_path / "out"
    out.mkdir()

    run = klomp([*GOOD, "-o", str(out)], tmp_path)

    assert run.returncode == 2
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

    # nothing else in the working folder, the device cached in the project
    assert list(tmp_path.iterdir()) == [out]
    name = Variant("nfet_01v8", 0.91, 0.4, 3).name()
    assert (ROOT / "build" / "devices" / "sky130A" / cache_key() / f"{name}.gds").is_file()


def test_chosen_cache(tmp_path):
    out = tmp_path / "x.gds"
    cache = tmp_path / "cache"

    run = klomp(["--cache", str(cache), *GOOD, "--fingers", "2", "-o", str(out)], tmp_path)

    assert run.returncode == 0, run.stderr
    assert sorted(tmp_path.iterdir()) == [cache, out]
    name = Variant("nfet_01v8", 0.91, 0.4, 2).name()
    assert (cache / "sky130A" / cache_key() / f"{name}.gds").read_bytes() == out.read_bytes()
