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


def share(*names, failed=()):
    text = "".join(f'{{"case": "{name}", "passed": {"false" if name in failed else "true"}, "detail": ""}}\n'
                   for name in names)
    xml = "<testsuites><testsuite>" + "".join(f'<testcase name="{name}"/>' for name in names) + "</testsuite></testsuites>"
    return text, xml


def test_shares_merge_in_the_module_order():
    count, failed, found = results.merge_shares([share("a", "c", failed=("c",)), share("b", "d", failed=("b",))],
                                                ["a", "b", "c", "d"])
    assert (count, failed, sorted(found)) == (4, ["b", "c"], ["a", "b", "c", "d"])


@pytest.mark.parametrize("parts", [
    [share("a"), share("b")],            # c never ran
    [share("a", "c"), share("b", "c")],  # c ran twice
    [share("a", "b", "c", "e")],         # e is not a case of the module
])
def test_shares_that_lose_or_repeat_a_case_fail(parts):
    with pytest.raises(results.ResultsError):
        results.merge_shares(parts, ["a", "b", "c"])


def test_case_names_are_the_functions_marked_case():
    source = ("@case\nasync def one(dut, figures):\n    pass\n\n"
              "async def helper(dut):\n    pass\n\n"
              "@cocotb.test()\nasync def other(dut):\n    pass\n\n"
              "@case\nasync def two(dut, figures):\n    pass\n")
    assert results.case_names(source) == ["one", "two"]


def test_case_names_find_every_cocotb_test_of_the_cases_module():
    import benches.logic.cases as cases

    source = (Path(results.__file__).parent / "cases.py").read_text()
    marked = [name for name, value in vars(cases).items() if type(value).__module__.startswith("cocotb")]
    names = results.case_names(source)
    assert len(names) == 35 and sorted(names) == sorted(marked)
