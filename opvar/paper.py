# Published RO-array figures

# Tables I and III of "Variability Characterization Using an RO-array Test Structure
# and Its Impact on Design" (Section III), sigma over mean in percent. A dash in the
# tables is a ring that the structure does not hold, and is left out here.
STRUCTURES = ("a", "b", "c")

TABLE_I = {
    "a": {7: (1.45, 1.59), 13: (1.11, 1.64), 19: (0.99, 1.64), 29: (0.85, 1.67), 59: (0.73, 1.57)},
    "b": {7: (1.55, 1.28), 19: (1.13, 1.22), 59: (0.94, 1.19)},
    "c": {7: (1.50, 1.23), 13: (1.20, 1.22), 19: (1.03, 1.45), 59: (0.81, 1.37)},
}

TABLE_III = {
    "a": {7: (0.59, 0.15, 1.32), 13: (0.52, 0.14, 0.96), 19: (0.52, 0.12, 0.83), 29: (0.49, 0.11, 0.69),
          59: (0.48, 0.12, 0.53)},
    "b": {7: (0.82, 0.15, 1.30), 19: (0.76, 0.14, 0.81), 59: (0.74, 0.14, 0.56)},
    "c": {7: (0.74, 0.14, 1.30), 13: (0.71, 0.12, 0.95), 19: (0.66, 0.13, 0.77), 59: (0.66, 0.11, 0.45)},
}

# Single-stage random sigma that Section III-B quotes for all three structures
QUOTED_SINGLE_STAGE_PCT = 4.0


def wid_d2d(structure, length):
    return TABLE_I[structure].get(length)


def components(structure, length):
    return TABLE_III[structure].get(length)


def random_column(structure):
    """Ring lengths and random sigmas of one structure, in table order."""
    rows = sorted(TABLE_III[structure].items())
    return [length for length, _ in rows], [values[2] for _, values in rows]
