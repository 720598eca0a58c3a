import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_summary_reads_failures_and_checks():
    counts = logic.summary(read("logic_two_failures.log"), ["failures", "checks"])
    assert counts == {"failures": 2, "checks": 53}


def test_summary_reads_unknowns():
    assert logic.summary(read("logic_reset.log"), ["unknowns"]) == {"unknowns": 2}


def test_summary_of_a_bench_that_did_not_finish_fails():
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.summary(read("logic_no_summary.log"), ["failures", "checks"])


def test_summary_with_a_garbled_count_fails():
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.summary(read("logic_garbled.log"), ["failures", "checks"])


def test_summary_that_disagrees_with_its_fail_lines_fails():
    with pytest.raises(logic.LogicError, match="FAIL lines"):
        logic.summary(read("logic_count_mismatch.log"), ["failures", "checks"])


def test_summary_printed_twice_fails():
    text = read("logic_reset.log") + "unknowns = 0\n"
    with pytest.raises(logic.LogicError, match="twice"):
        logic.summary(text, ["unknowns"])
