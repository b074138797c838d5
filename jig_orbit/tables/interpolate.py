import bisect


def _segment(index, value):
    """The interval that holds value, or the end interval nearest to it, and the position within it."""
    if len(index) == 1:
        return 0, 0, 0.0
    low = min(max(bisect.bisect_left(index, value) - 1, 0), len(index) - 2)
    return low, low + 1, (value - index[low]) / (index[low + 1] - index[low])


def lookup(index_1, index_2, table, x, y):
    """A table value as Liberty readers take it: bilinear between points, linear past the ends.

    Rows of the table follow index_1 (x) and columns index_2 (y)."""
    if len(table) != len(index_1) or any(len(row) != len(index_2) for row in table):
        raise ValueError(f"a table of {len(index_1)} by {len(index_2)} needs as many rows and columns")
    row, next_row, t = _segment(index_1, x)
    column, next_column, u = _segment(index_2, y)
    return float((1 - t) * (1 - u) * table[row][column] + t * (1 - u) * table[next_row][column]
                 + (1 - t) * u * table[row][next_column] + t * u * table[next_row][next_column])
