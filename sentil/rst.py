import textwrap


def wrap(line):
    """Prose wrapped at 100 columns; table rows and headings as they are."""
    if len(line) <= 100 or line.startswith(("=", ".. ")) or "  " in line:
        return line
    indent = "  " if line.startswith("- ") else ""
    return textwrap.fill(line, width=100, subsequent_indent=indent, break_long_words=False, break_on_hyphens=False)


def simple_table(header, rows):
    """A reStructuredText simple table; an empty first cell would join its row to the last one."""
    rows = [[cell or "none" for cell in row] for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule] + body + [rule, ""]
