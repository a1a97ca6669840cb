from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import klayout.db as db
import pytest

from klomp.devices import PROCESS_CORNERS, SIZE_TABLE, Size, Variant, draw, lookup, run_size
from klomp.kit import KlompError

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
