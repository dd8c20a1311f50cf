"""Results table with margins.

Reads the table that a sign-off run leaves (spec/table.md) and prints each
row with its margin to the nearest limit, as a Markdown table for the README
or a list-table for the datasheet. The margin is taken from the least and the
greatest value over the corners, so a two-sided row reports its nearer side.

    python3 doc/results.py build/signoff/pixel/spec/table.md [--rst]
"""

import argparse
import re
import sys

LIMIT = re.compile(r"(at least|at most) (-?[0-9.]+(?:e-?[0-9]+)?)")
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(ValueError):
    """A table line that cannot be read."""


def parse_limits(text):
    """Return (low, high) from a limit cell such as 'at least 1, at most 3'."""
    low = high = None
    found = LIMIT.findall(text)
    for word, value in found:
        if word == "at least":
            low = float(value)
        else:
            high = float(value)
    if not found and text.strip() != "no limit":
        raise TableError(f"unreadable limit: {text!r}")
    return low, high


def margin(low, high, least, greatest):
    """Return (absolute, percent or None): distance to the nearer limit, negative when missed."""
    sides = []
    if high is not None:
        sides.append((high - greatest, high))
    if low is not None:
        sides.append((least - low, low))
    if not sides:
        return None, None
    absolute, limit = min(sides, key=lambda side: side[0])
    percent = None if limit == 0 else 100 * absolute / abs(limit)
    return absolute, percent


def read_table(path):
    """Return the rows of a signoff spec table as dictionaries."""
    with open(path, encoding="utf-8") as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != COLUMNS:
        raise TableError(f"{path}: not a sign-off spec table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise TableError(f"{path}: line with {len(cells)} cells: {line}")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def format_margin(row):
    """Return the margin cell of one row."""
    if not row["Worst"]:
        return "not measured"
    low, high = parse_limits(row["Limit"])
    try:
        least, greatest = float(row["Least"]), float(row["Greatest"])
    except ValueError as error:
        raise TableError(f"unreadable value in row {row['Row']!r}") from error
    absolute, percent = margin(low, high, least, greatest)
    if absolute is None:
        return "none"
    unit = f" {row['Unit']}" if row["Unit"] and row["Unit"] != "%" else ""
    text = f"{absolute:.4g}{unit}" if row["Unit"] != "%" else f"{absolute:.4g} percentage points"
    if percent is not None and row["Unit"] != "%":
        text += f" ({percent:.1f}%)"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table")
    parser.add_argument("--rst", action="store_true", help="print a list-table")
    args = parser.parse_args(argv)
    try:
        rows = read_table(args.table)
        cells = [[row["Row"], row["Limit"], f"{row['Worst']} {row['Unit']}".strip(), row["Where"],
                  format_margin(row), row["Status"]] for row in rows]
    except (OSError, TableError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    head = ["Row", "Limit", "Worst", "Where", "Margin", "Status"]
    if args.rst:
        print(".. list-table::\n   :header-rows: 1\n")
        for line in [head] + cells:
            print("   * - " + "\n     - ".join(cell or " " for cell in line))
    else:
        print("| " + " | ".join(head) + " |")
        print("|" + "---|" * len(head))
        for line in cells:
            print("| " + " | ".join(line) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
