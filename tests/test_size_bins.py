import re

import pytest

from benchrun import hold
from klomp.devices import SIZE_TABLE
from klomp.kit import model_cards

# A size on the edge between two model bins lands in either, depending on how
# the value was rounded on its way to ngspice (a literal l=0.18 and l={0.18}
# fall on opposite sides in HSPICE mode), so a bench replica and the extracted
# cell can run different models.
EDGE = 0.5e-9


def model_bins(device):
    bins = []
    for card in model_cards(device):
        values = {key.lower(): float(value) for key, value in
                  re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([-+0-9.eE]+)", card, re.I)}
        assert set(values) == {"lmin", "lmax", "wmin", "wmax"}, card[:200]
        bins.append(values)
    return bins


def on_edge(size, bins):
    """The bin edges shared by two bins that the size sits on."""
    length, width = size.l * 1e-6, size.w / size.nf * 1e-6
    found = set()
    for name, value in (("l", length), ("w", width)):
        tops = {bin_[f"{name}max"] for bin_ in bins}
        bottoms = {bin_[f"{name}min"] for bin_ in bins}
        found |= {f"{name}={edge:g}" for edge in tops for bottom in bottoms
                  if abs(edge - bottom) < EDGE and abs(edge - value) < EDGE}
    return sorted(found)


def test_bins_are_read():
    bins = model_bins("pfet_01v8")
    assert any(abs(bin_["lmax"] - 0.18e-6) < EDGE for bin_ in bins)


def test_a_size_on_an_edge_is_found():
    from klomp.devices import Size
    bins = model_bins("pfet_01v8")
    assert on_edge(Size("pfet_01v8", 2.02, 0.18), bins) == ["l=1.8e-07"]
    assert on_edge(Size("pfet_01v8", 2.02, 0.185), bins) == []
    # the shortest length is the lowest bin's bottom, shared with no other bin
    assert on_edge(Size("pfet_01v8", 1.82, 0.15), bins) == []


def test_no_table_size_on_a_bin_edge():
    found = [f"{size}: {', '.join(edges)}" for size in SIZE_TABLE
             if (edges := on_edge(size, model_bins(size.device)))]
    hold("miss:size_on_bin_edge", not found, "sizes on a model bin edge:\n" + "\n".join(found))
