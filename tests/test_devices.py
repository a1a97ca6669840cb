import errno
import os
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from benchrun import ROOT
from klomp import devices
from klomp.devices import PROCESS_CORNERS, SIZE_TABLE, Size, Variant, draw, lookup, run_size
from klomp.kit import KlompError, magic_generators, magic_tech, magicrc

POLY = (66, 20)
DIFF = (65, 20)


def test_size_table_runs_at_every_corner():
    cases = [(size, process) for size in SIZE_TABLE for process in PROCESS_CORNERS]

    # two ngspice runs at once, each single-threaded
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda case: run_size(*case), cases))

    failures = [f"{size} at {process}: {reason}"
                for (size, process), reason in zip(cases, results) if reason is not None]
    assert not failures, "\n".join(failures)


def test_lvt_two_fingers_stops_at_ff_only():
    size = Size("nfet_01v8_lvt", 4.0, 0.15, 2)

    with pytest.raises(KlompError, match="not in the size table"):
        lookup(size.device, size.w, size.l, size.nf)

    reason = run_size(size, "ff")
    assert reason is not None and "Pclm" in reason, reason
    assert run_size(size, "tt") is None


def test_lookup_returns_table_sizes():
    for size in SIZE_TABLE:
        assert lookup(size.device, size.w, size.l, size.nf) == size


@pytest.mark.parametrize("change", [
    {"w": 0.01}, {"l": 0.01}, {"nf": 1},
], ids=["wider", "longer", "two_fingers"])
def test_lookup_refuses_sizes_off_table(change):
    for size in SIZE_TABLE:
        off = replace(size, **{key: getattr(size, key) + step for key, step in change.items()})
        with pytest.raises(KlompError, match="not in the size table"):
            lookup(off.device, off.w, off.l, off.nf)


def test_lookup_refuses_unknown_device():
    with pytest.raises(KlompError, match="nfet_99"):
        lookup("nfet_99", 0.91, 0.4)


def gates(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
    return layout.dbu, list((poly & diff).merged().each())


def test_draw_two_variants(tmp_path):
    nmos = next(size for size in SIZE_TABLE if size.device == "nfet_01v8" and size.w < 2)
    pmos = next(size for size in SIZE_TABLE if size.device == "pfet_01v8" and size.w < 4)
    variants = [Variant(nmos.device, nmos.w, nmos.l, 3), Variant(pmos.device, pmos.w, pmos.l, 2)]

    paths = draw(variants, cache=tmp_path)
    assert set(paths) == set(variants)
    assert all(path.is_file() for path in paths.values())

    # cached files are kept as they are
    stamps = {variant: path.stat().st_mtime_ns for variant, path in paths.items()}
    again = draw(variants, cache=tmp_path)
    assert again == paths
    assert {variant: path.stat().st_mtime_ns for variant, path in again.items()} == stamps

    # gates measured from the layout, length along x
    for variant, path in paths.items():
        dbu, regions = gates(path)
        assert len(regions) == variant.fingers, f"{variant.name()}: {len(regions)} gates"
        for region in regions:
            box = region.bbox()
            assert region.is_box(), f"{variant.name()}: gate {region} is not a rectangle"
            assert abs(box.width() * dbu - variant.l) <= dbu, f"{variant.name()}: gate {box} length"
            assert abs(box.height() * dbu - variant.w) <= dbu, f"{variant.name()}: gate {box} width"


def test_draw_without_magic(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))

    with pytest.raises(KlompError, match="magic"):
        draw([Variant("nfet_01v8", 0.91, 0.4, 2)], cache=tmp_path / "cache")
    assert not list((tmp_path / "cache").rglob("*.gds"))


def test_variant_refuses_size_off_table():
    with pytest.raises(KlompError, match="not in the size table"):
        Variant("nfet_01v8", 0.92, 0.4, 2)
    with pytest.raises(KlompError, match="not in the size table"):
        Variant("nfet_01v8_lvt", 2.0, 0.15, 2)


def small_variant():
    nmos = next(size for size in SIZE_TABLE if size.device == "nfet_01v8" and size.w < 2)
    return Variant(nmos.device, nmos.w, nmos.l, 1)


def test_draw_stages_inside_the_cache(tmp_path, monkeypatch):
    cache = tmp_path / "cache"
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(elsewhere))

    # renames from outside the cache fail as they would across file systems
    os_replace = os.replace

    def one_disk_replace(source, target):
        if not Path(source).resolve().is_relative_to(cache.resolve()):
            raise OSError(errno.EXDEV, "Invalid cross-device link", str(source))
        os_replace(source, target)

    monkeypatch.setattr(devices.os, "replace", one_disk_replace)

    variant = small_variant()
    path = draw([variant], cache=cache)[variant]

    # only the device is left behind
    assert path.is_file()
    assert [entry.name for entry in path.parent.iterdir()] == [path.name]
    assert list(elsewhere.iterdir()) == []


def edited_copy(find, folder):
    """A function like find that returns a copy of the kit file with a comment added."""
    def copy(kit):
        path = folder / find(kit).name
        if not path.exists():
            path.write_bytes(find(kit).read_bytes() + b"\n# changed\n")
        return path
    return copy


@pytest.mark.parametrize("part", ["tech", "magicrc", "generators", "magic", "script"])
def test_changed_key_draws_again(tmp_path, monkeypatch, part):
    variant = small_variant()
    old = draw([variant], cache=tmp_path / "cache")[variant]
    stamp = old.stat().st_mtime_ns

    copies = tmp_path / "kit"
    copies.mkdir()
    change = {
        "tech": lambda: monkeypatch.setattr(devices, "magic_tech", edited_copy(magic_tech, copies)),
        "magicrc": lambda: monkeypatch.setattr(devices, "magicrc", edited_copy(magicrc, copies)),
        "generators": lambda: monkeypatch.setattr(devices, "magic_generators",
                                                  edited_copy(magic_generators, copies)),
        "magic": lambda: monkeypatch.setattr(devices, "magic_version", lambda: "8.3.0"),
        "script": lambda: monkeypatch.setattr(devices, "DRAW_TCL", "# changed\n" + devices.DRAW_TCL),
    }
    change[part]()
    new = draw([variant], cache=tmp_path / "cache")[variant]

    # drawn afresh into a folder of its own, under the same cell name
    assert new.parent != old.parent
    assert new.name == old.name
    assert new.is_file()
    layout = db.Layout()
    layout.read(str(new))
    assert layout.top_cell().name == variant.name()

    # the old file is kept as it was, and the new one is reused
    assert old.stat().st_mtime_ns == stamp
    stamp_new = new.stat().st_mtime_ns
    assert draw([variant], cache=tmp_path / "cache")[variant] == new
    assert new.stat().st_mtime_ns == stamp_new


def fake_kit(root, files):
    magic = root / "sky130A" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    for name in files:
        (magic / name).write_text("# stand-in\n")
    return root


@pytest.mark.parametrize("present, named", [
    (["sky130A.magicrc", "sky130A.tcl"], "tech file"),
    (["sky130A.magicrc", "sky130A.tech"], "generator script"),
], ids=["tech", "generators"])
def test_missing_kit_file(tmp_path, monkeypatch, present, named):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", present)))

    with pytest.raises(KlompError, match=named) as error:
        draw([small_variant()], cache=tmp_path / "cache")
    assert "\n" not in str(error.value)
    assert not (tmp_path / "cache").exists()


def fake_magic(folder, script):
    folder.mkdir()
    path = folder / "magic"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return path


@pytest.mark.parametrize("script, version", [
    ('echo 8.3.629\n', "8.3.629"),
    ('echo 8.3\n', "8.3"),
    ('echo 8\n', None),
    ('echo "magic 8.3.629"\n', None),
    ('echo 8.3.\n', None),
    ('exit 0\n', None),
    ('echo 8.3.629\nexit 1\n', None),
], ids=["three_fields", "two_fields", "one_field", "prefixed", "trailing_dot", "silent", "failed"])
def test_magic_version(tmp_path, monkeypatch, script, version):
    fake_magic(tmp_path / "bin", script)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))

    if version is not None:
        assert devices.magic_version() == version
        return
    with pytest.raises(KlompError, match="Magic version") as error:
        draw([small_variant()], cache=tmp_path / "cache")
    assert "\n" not in str(error.value)
    assert not (tmp_path / "cache").exists()


def test_magic_version_read_once(tmp_path, monkeypatch):
    calls = tmp_path / "calls"
    fake_magic(tmp_path / "bin", f'echo call >> {calls}\necho 8.3.629\n')
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))

    assert devices.magic_version() == devices.magic_version() == "8.3.629"
    assert calls.read_text().splitlines() == ["call"]


def test_cache_folder_default():
    assert devices.cache_folder() == ROOT / "build" / "devices"


def test_cache_folder_outside_a_project(tmp_path, monkeypatch):
    package = tmp_path / "site" / "klomp"
    package.mkdir(parents=True)
    monkeypatch.setenv("HOME", str(tmp_path / "home"))

    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "xdg"))
    assert devices.cache_folder(package) == tmp_path / "xdg" / "klomp" / "devices"

    # a relative XDG_CACHE_HOME is ignored, as the XDG rules ask
    monkeypatch.setenv("XDG_CACHE_HOME", "xdg")
    assert devices.cache_folder(package) == tmp_path / "home" / ".cache" / "klomp" / "devices"

    monkeypatch.delenv("XDG_CACHE_HOME")
    assert devices.cache_folder(package) == tmp_path / "home" / ".cache" / "klomp" / "devices"

    (tmp_path / "site" / "pyproject.toml").write_text("")
    assert devices.cache_folder(package) == tmp_path / "site" / "build" / "devices"


def test_chosen_cache(tmp_path):
    try:
        devices.use_cache(tmp_path / "chosen")
        assert devices.cache_folder() == tmp_path / "chosen"
    finally:
        devices.use_cache(None)
    assert devices.cache_folder() == ROOT / "build" / "devices"
