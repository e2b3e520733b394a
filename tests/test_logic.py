"""Logic bench tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic  # noqa: E402

END = ["finished at 61023.401 us after 269 edges"]


def test_reset_test_finds_no_unknown_on_the_rtl(tmp_path):
    assert logic.reset_test(tmp_path, "rtl") == 0


def test_reset_test_counts_a_flop_left_out_of_reset(tmp_path):
    source = logic.RTL.read_text()
    slip = source.replace("            en           <= 1'b0;\n", "")
    assert slip != source
    rtl = tmp_path / "refresh_seq.sv"
    rtl.write_text(slip)
    assert logic.reset_test(tmp_path, "rtl", rtl) > 0


def test_misses_are_counted():
    lines = ["miss 1 at 1.000 us, edge 3: trg high with en low"] + END
    lines += ["checks run: 40", "checks missed: 1"]
    assert logic.count_misses(lines) == 1


def test_unlisted_miss_is_an_error():
    lines = END + ["checks run: 40", "checks missed: 1"]
    with pytest.raises(logic.BenchError):
        logic.count_misses(lines)


def test_run_without_its_end_is_an_error():
    lines = ["checks run: 40", "checks missed: 0"]
    with pytest.raises(logic.BenchError):
        logic.count_misses(lines)


def test_reset_test_stopped_at_its_limit_is_an_error():
    lines = ["stopped at the time limit after 2 refreshes", "samples taken: 80", "unknown outputs: 0"]
    with pytest.raises(logic.BenchError):
        logic.count_unknowns(lines, "rtl")
