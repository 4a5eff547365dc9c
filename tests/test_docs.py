"""The README's results table must equal the datasheet's electrical characteristics."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def markdown_table(text, first_header):
    """Rows of the pipe table whose header starts with first_header, as lists of stripped cells."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == first_header:
            break
    else:
        raise ValueError(f"no table headed '{first_header}'")
    rows = [cells]
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[start + 1].strip()):
        raise ValueError("table header has no rule line")
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    return rows


def list_table(text, first_header):
    """Rows of the reStructuredText list-table whose first header cell is first_header."""
    rows, row, cell = [], None, None
    inside = False
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            inside, rows = True, []
            continue
        if not inside:
            continue
        item = re.match(r"\s+(\* )?-(?: (.*))?$", line)
        if item:
            if item.group(1):
                row = []
                rows.append(row)
            if row is None:
                raise ValueError("a cell before the first row")
            row.append((item.group(2) or "").strip())
        elif line.startswith("      ") and row:
            row[-1] = f"{row[-1]} {line.strip()}"
        elif line.strip() and not line.startswith("   :"):
            if rows and rows[0] and rows[0][0] == first_header:
                return rows
            inside = False
    if rows and rows[0] and rows[0][0] == first_header:
        return rows
    raise ValueError(f"no list-table headed '{first_header}'")


def test_results_table_equals_datasheet():
    readme = markdown_table((ROOT / "README.md").read_text(), "Parameter")
    datasheet = list_table((ROOT / "doc" / "datasheet.rst").read_text(), "Parameter")
    assert len(readme) > 10
    assert readme == datasheet


def test_readers_on_known_tables():
    markdown = "text\n\n| Parameter | Max |\n|---|---:|\n| Gain | 6.5 |\n| INL |  |\n\nafter\n"
    assert markdown_table(markdown, "Parameter") == [["Parameter", "Max"], ["Gain", "6.5"], ["INL", ""]]
    rst = (".. list-table::\n   :header-rows: 1\n\n   * - Parameter\n     - Max\n   * - Gain\n"
           "     - 6.5\n   * - INL\n     -\n\nafter\n")
    assert list_table(rst, "Parameter") == [["Parameter", "Max"], ["Gain", "6.5"], ["INL", ""]]
    # one changed cell must show
    assert list_table(rst.replace("6.5", "6.4"), "Parameter") != markdown_table(markdown, "Parameter")


def test_readers_fail_on_missing_tables():
    with pytest.raises(ValueError):
        markdown_table("| Row | Max |\n|---|---|\n| a | 1 |\n", "Parameter")
    with pytest.raises(ValueError):
        markdown_table("| Parameter | Max |\n| a | 1 |\n", "Parameter")
    with pytest.raises(ValueError):
        list_table(".. list-table::\n\n   * - Row\n     - Max\n", "Parameter")
