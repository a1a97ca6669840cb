import pytest

from klomp.cells import ipg_cell
from klomp.kit import KlompError


def test_strap_sizes_against_hand_values():
    # via1 0.15 with 0.055 side and 0.085 end enclosure, licon 0.17 with 0.12 of tap around it
    assert ipg_cell.VIA_PAD == pytest.approx(0.26)
    assert ipg_cell.STRAP_END == pytest.approx(0.16)
    assert ipg_cell.TAP == pytest.approx(0.41)
    assert ipg_cell.slot_height(1) == pytest.approx(0.32)
    assert ipg_cell.slot_height(2) == pytest.approx(0.64)


@pytest.mark.parametrize("height, rows", [
    (2.02, 2),     # source finger
    (1.42, 2),     # two 0.64 slots and 0.14 of met2 spacing, just fits
    (1.415, 1),    # just short of that
    (0.91, 1),     # sink and NMOS switch fingers
    (0.78, 1),     # two 0.32 slots, just fits
])
def test_via_rows(height, rows):
    assert ipg_cell.via_rows(height) == rows


def test_via_rows_refuses_a_stripe_too_short():
    with pytest.raises(KlompError, match="no room"):
        ipg_cell.via_rows(0.775)


def test_stack_sizes_come_from_the_size_table():
    from klomp import devices
    for _, variant, _, _ in ipg_cell.STACK:
        assert devices.lookup(variant.device, variant.w, variant.l, 1) in devices.SIZE_TABLE
