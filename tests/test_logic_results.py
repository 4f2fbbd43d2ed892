from pathlib import Path

import pytest

from benches.logic import results

CASES = Path(__file__).parent / "cases"


def test_cases_fail_by_line_by_cocotb_or_by_no_line():
    count, failed, lines = results.summarise_cases((CASES / "logic_cases.jsonl").read_text(),
                                                   (CASES / "logic_cases.xml").read_text())
    assert count == 4
    assert failed == ["search_300", "drift_low", "range_check"]
    assert lines["preset_300"]["lock_cycles"] == 189


def test_all_passed():
    text = '{"case": "a", "passed": true, "detail": ""}\n{"case": "b", "passed": true, "detail": ""}\n'
    xml = '<testsuites><testsuite><testcase name="b"/><testcase name="a"/></testsuite></testsuites>'
    count, failed, _ = results.summarise_cases(text, xml)
    assert (count, failed) == (2, [])


@pytest.mark.parametrize("text, xml", [
    ('{"case": "a", "passed": tru', '<testsuites><testcase name="a"/></testsuites>'),
    ('{"case": "a", "passed": "yes"}', '<testsuites><testcase name="a"/></testsuites>'),
    ('{"case": "a", "passed": true}\n{"case": "a", "passed": true}', '<testsuites><testcase name="a"/></testsuites>'),
    ('{"case": "b", "passed": true}', '<testsuites><testcase name="a"/></testsuites>'),
    ('{"case": "a", "passed": true}', '<testsuites></testsuites>'),
    ('{"case": "a", "passed": true}', '<testsuites><testcase name="a">'),
    ('{"passed": true}', '<testsuites><testcase name="a"/></testsuites>'),
])
def test_garbled_or_missing_results_fail(text, xml):
    with pytest.raises(results.ResultsError):
        results.summarise_cases(text, xml)


def test_unknown_outputs_are_the_union_over_moments():
    assert results.unknown_outputs((CASES / "logic_reset.jsonl").read_text()) == ["cfg_rdata", "lock"]


def test_reset_test_with_a_moment_missing_fails():
    lines = (CASES / "logic_reset.jsonl").read_text().splitlines()
    with pytest.raises(results.ResultsError):
        results.unknown_outputs("\n".join(lines[:2]))
    with pytest.raises(results.ResultsError):
        results.unknown_outputs(lines[0].replace('"unknown": []', '"unknown": "lock"') + "\n" + "\n".join(lines[1:]))
