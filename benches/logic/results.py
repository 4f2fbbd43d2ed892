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
