import os

import pytest

from tsuru import decks
from tsuru.waves import MeasureError, read_table

DIVIDER = """divider
.param top=2
V1 a 0 {top}
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
wrdata divider.txt half
.endc
.end
"""


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    (tmp_path / "divider.sp").write_text(DIVIDER)
    return tmp_path


def test_cases_run_side_by_side_with_their_parameters(signoff_files):
    cases = {"low": ("divider.sp", {"top": "1"}, "divider.txt"),
             "high": ("divider.sp", {"top": "3"}, "divider.txt")}
    results = decks.run_decks(cases, signoff_files / "runs", signoff_files, 2)
    halves = {case: read_table(path, 1)[1][0][0] for case, path in results.items()}
    assert halves == pytest.approx({"low": 0.5, "high": 1.5})


def test_a_case_without_its_result_fails(signoff_files):
    cases = {"good": ("divider.sp", {}, "divider.txt"),
             "missing": ("divider.sp", {}, "other.txt")}
    with pytest.raises(MeasureError, match="missing"):
        decks.run_decks(cases, signoff_files / "runs", signoff_files, 1)


def test_signoff_files_must_be_named(signoff_files, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(MeasureError):
        decks.run_decks({"one": ("divider.sp", {}, "divider.txt")}, signoff_files / "runs",
                        signoff_files, 1)


def test_an_operating_point_that_fell_back_fails(signoff_files):
    fallback = DIVIDER.replace("op\n", "op\necho Note: Transient op started\n")
    (signoff_files / "fallback.sp").write_text(fallback)
    cases = {"good": ("divider.sp", {}, "divider.txt"),
             "fallback": ("fallback.sp", {}, "divider.txt")}
    with pytest.raises(MeasureError, match="fallback .operating point"):
        decks.run_decks(cases, signoff_files / "runs", signoff_files, 2)
    assert not decks.fell_back(signoff_files / "runs" / "good" / "run.log")
    assert decks.fell_back(signoff_files / "runs" / "fallback" / "run.log")
