# ------------------------------------------------------------------
# rst.py : simple tables for generated datasheet parts
# ------------------------------------------------------------------


def simple_table(head, rows):
    # columns as wide as their widest cell, one space apart
    widths = [max(len(line[k]) for line in [head, *rows]) for k in range(len(head))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])
