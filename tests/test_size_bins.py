import re

import pytest

from benchrun import ROOT
from klomp.devices import SIZE_TABLE, Size
from klomp.kit import model_cards

# A size on the edge between two model bins lands in either, depending on how
# the value was rounded on its way to ngspice (a literal l=0.18 and l={0.18}
# fall on opposite sides in HSPICE mode), so a bench replica and the extracted
# cell can run different models.
EDGE = 0.5e-9
PENDING = ROOT / "signoff/pending"
KEY = "miss:size_on_bin_edge"
NAMED = re.compile(r"\b(\w+) w=(\d+(?:\.\d+)?) l=(\d+(?:\.\d+)?) nf=(\d+)\b")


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


def pending_text(key, path):
    """The text of key's row in the pending list, or None if it has no row."""
    for line in path.read_text().splitlines():
        fields = line.split(None, 1)
        if len(fields) == 2 and fields[0] == key:
            return fields[1]
    return None


def named_sizes(text):
    """Every size the row names, written as the size table writes it (pfet_01v8 w=2.02 l=0.18 nf=1)."""
    return {str(Size(device, float(w), float(l), int(nf))) for device, w, l, nf in NAMED.findall(text)}


def edge_problems(sizes, text):
    """What keeps the sizes on a bin edge from matching the pending row's text (None: no row)."""
    found = {str(size): edges for size in sizes if (edges := on_edge(size, model_bins(size.device)))}
    if text is None:
        return [f"{size}: {', '.join(edges)}" for size, edges in found.items()]
    named = named_sizes(text)
    if not named:
        return [f"{KEY} names no size"]
    problems = [f"{size}: {', '.join(found[size])}, not named by {KEY}" for size in sorted(set(found) - named)]
    problems += [f"{size} is named by {KEY} but sits on no edge now" for size in sorted(named - set(found))]
    return problems


def check_edges(sizes, pending):
    problems = edge_problems(sizes, pending_text(KEY, pending))
    assert not problems, "sizes on a model bin edge against the pending list:\n" + "\n".join(problems)


def test_no_table_size_on_a_bin_edge():
    # the pending row must name exactly the sizes on an edge, so a new one fails here
    check_edges(SIZE_TABLE, PENDING)


# two sizes on an edge and one off every edge, and a row naming the two
SIZES = (Size("pfet_01v8", 2.02, 0.18), Size("nfet_01v8", 20.0, 0.5), Size("pfet_01v8", 1.82, 0.15))
ROW = "the source finger pfet_01v8 w=2.02 l=0.18 nf=1 and the cascode nfet_01v8 w=20 l=0.50 nf=1; resize the cell"


def test_sizes_read_from_the_row():
    assert named_sizes(ROW) == {"pfet_01v8 w=2.02 l=0.18 nf=1", "nfet_01v8 w=20 l=0.5 nf=1"}
    assert named_sizes("the source finger's L = 0.18 um") == set()


def test_sizes_against_a_row_naming_them():
    assert edge_problems(SIZES, ROW) == []


@pytest.mark.parametrize("sizes, text, problem", [
    (SIZES + (Size("nfet_01v8", 5.0, 0.5),), ROW, "nfet_01v8 w=5 l=0.5 nf=1: l=5e-07, w=5e-06, not named"),
    (SIZES, ROW.replace("w=20 l=0.50", "w=20 l=0.55"), "nfet_01v8 w=20 l=0.5 nf=1: l=5e-07, not named"),
    (SIZES, ROW + ", and pfet_01v8 w=1.82 l=0.15 nf=1", "pfet_01v8 w=1.82 l=0.15 nf=1 is named by"),
    (SIZES, "the source finger's L = 0.18 um and the cascode's L = 0.5 um", "names no size"),
    (SIZES, None, "pfet_01v8 w=2.02 l=0.18 nf=1: l=1.8e-07"),
], ids=["extra_size", "size_left_out", "size_off_edge", "no_size_named", "no_row"])
def test_edge_sizes_unlike_the_row_fail(sizes, text, problem):
    problems = edge_problems(sizes, text)
    assert any(problem in line for line in problems), problems


def test_row_read_from_a_pending_file(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"# open items\nmiss:other   the feed nfet_01v8 w=5 l=0.5 nf=1\n{KEY}   {ROW}\n")
    assert pending_text(KEY, pending) == ROW
    assert pending_text("miss:absent", pending) is None
    check_edges(SIZES, pending)
    with pytest.raises(AssertionError, match="nfet_01v8 w=5 l=0.5 nf=1: l=5e-07, w=5e-06, not named"):
        check_edges(SIZES + (Size("nfet_01v8", 5.0, 0.5),), pending)
    pending.write_text(f"miss:other   {ROW}\n")
    with pytest.raises(AssertionError, match="pfet_01v8 w=2.02 l=0.18 nf=1: l=1.8e-07"):
        check_edges(SIZES, pending)
