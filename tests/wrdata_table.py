# wrdata tables for the tests

import numpy as np


def write_table(path, columns):
    """Write columns as ngspice's wrdata does, a complex vector as two columns under one name."""
    names = []
    rows = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            rows += [values.real, values.imag]
        else:
            names.append(name)
            rows.append(values)
    table = np.column_stack(rows)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
