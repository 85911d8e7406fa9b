# wrdata tables for the bench tests
import numpy as np


def write_table(path, time, columns):
    # a wrdata table with a time column and one column per name
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
