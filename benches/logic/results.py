"""Counts for the logic bench from the lines its cases wrote and cocotb's results file."""

import json
import xml.etree.ElementTree as ElementTree


class ResultsError(ValueError):
    pass


def read_lines(text, key):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if not raw.strip():
            continue
        try:
            line = json.loads(raw)
        except json.JSONDecodeError as error:
            raise ResultsError(f"line {number}: {error}") from None
        if not isinstance(line, dict) or key not in line:
            raise ResultsError(f"line {number} has no {key!r}")
        lines.append(line)
    return lines


def testcases(xml_text):
    """Name and failed flag of every testcase in a cocotb results file."""
    try:
        root = ElementTree.fromstring(xml_text)
    except ElementTree.ParseError as error:
        raise ResultsError(f"results file: {error}") from None
    found = []
    for element in root.iter("testcase"):
        name = element.get("name")
        if not name:
            raise ResultsError("a testcase has no name")
        failed = any(child.tag in ("failure", "error") for child in element)
        found.append((name, failed))
    return found


def summarise_cases(lines_text, xml_text):
    """Cases run, and the names of those that failed, in the order cocotb ran them.

    A case fails when it says so, when cocotb failed it, or when it wrote no line.
    """
    lines = {}
    for line in read_lines(lines_text, "case"):
        if line["case"] in lines:
            raise ResultsError(f"case {line['case']} wrote two lines")
        if not isinstance(line.get("passed"), bool):
            raise ResultsError(f"case {line['case']} has no passed flag")
        lines[line["case"]] = line
    cases = testcases(xml_text)
    if not cases:
        raise ResultsError("no testcase ran")
    names = [name for name, _ in cases]
    stray = sorted(set(lines) - set(names))
    if stray:
        raise ResultsError(f"lines for cases that did not run: {stray}")
    failed = [name for name, cocotb_failed in cases
              if cocotb_failed or name not in lines or not lines[name]["passed"]]
    return len(cases), failed, lines


def unknown_outputs(lines_text, moments=3):
    """Outputs that were x or z at any moment of the reset test."""
    lines = read_lines(lines_text, "unknown")
    if len(lines) != moments:
        raise ResultsError(f"expected {moments} reset moments, got {len(lines)}")
    names = set()
    for line in lines:
        if not isinstance(line["unknown"], list):
            raise ResultsError("unknown is not a list")
        names.update(line["unknown"])
    return sorted(names)


def case_names(source):
    """Names of the cases in a cases module's source: the async functions decorated with @case."""
    import ast

    tree = ast.parse(source)
    return [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
            and any(isinstance(mark, ast.Name) and mark.id == "case" for mark in node.decorator_list)]


def merge_shares(parts, names):
    """Cases, failures and lines of the cocotb runs that shared the cases out.

    parts holds (lines text, results-file text) of each run. Every case must have run exactly once
    over all runs, so a share that lost a case or ran another's fails."""
    count, failed, found, ran = 0, [], {}, []
    for lines_text, xml_text in parts:
        share_count, share_failed, share_lines = summarise_cases(lines_text, xml_text)
        count += share_count
        failed += share_failed
        ran += [name for name, _ in testcases(xml_text)]
        for name, line in share_lines.items():
            if name in found:
                raise ResultsError(f"case {name} wrote lines in two runs")
            found[name] = line
    if sorted(ran) != sorted(names):
        missing, extra = sorted(set(names) - set(ran)), sorted(set(ran) - set(names))
        twice = sorted({name for name in ran if ran.count(name) > 1})
        raise ResultsError(f"the runs did not run each case once: missing {missing}, not listed {extra}, twice {twice}")
    order = {name: index for index, name in enumerate(names)}
    return count, sorted(failed, key=order.get), found
