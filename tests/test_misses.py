import pytest

import benchrun


@pytest.fixture
def pending(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    path = tmp_path / "signoff/pending"
    path.write_text("# comment\nipg:spec:row_a    miss: still 5%\nipg:spec:row_b    unbuilt: no bench\n"
                    "miss:case_c       3% over\n")
    monkeypatch.setattr(benchrun, "ROOT", tmp_path)
    return path


def test_listed_miss_reads_keys_and_reasons(pending):
    assert benchrun.listed_miss("ipg:spec:row_a")
    assert benchrun.listed_miss("miss:case_c")
    assert not benchrun.listed_miss("ipg:spec:row_b")
    assert not benchrun.listed_miss("miss:case_d")


def test_hold_both_ways(pending):
    benchrun.hold("ipg:spec:row_a", False, "")
    with pytest.raises(AssertionError, match="take its row off"):
        benchrun.hold("ipg:spec:row_a", True, "")
    benchrun.hold("miss:case_d", True, "")
    with pytest.raises(AssertionError, match="fails here"):
        benchrun.hold("miss:case_d", False, "fails here")
