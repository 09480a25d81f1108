import math
from dataclasses import dataclass


class AggregateError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str                 # BENCH.NAME as the bench prints it
    limit: float
    sense: str                  # "min" or "max"
    scale: float                # the figure's change that counts as a margin of 1
    out_of_reach: bool = False

    def __post_init__(self):
        if self.sense not in ("min", "max"):
            raise AggregateError(f"{self.name}: a row is held to a min or a max, not {self.sense!r}")
        if not (_is_number(self.limit) and _is_number(self.scale)) or self.scale <= 0:
            raise AggregateError(f"{self.name}: limit {self.limit!r} and scale {self.scale!r} must be finite, "
                                 "and the scale above zero")


@dataclass(frozen=True)
class Worst:
    row: Row
    corner: str
    value: float
    margin: float


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def worst(row, values):
    """The least value over corners for a row with a minimum, the greatest for a row with a maximum."""
    if not values:
        raise AggregateError(f"{row.name}: no corner gave {row.figure}")
    for corner, value in values.items():
        if not _is_number(value):
            raise AggregateError(f"{row.name}: {row.figure} at {corner} is {value!r}, not a finite number")
    pick = min if row.sense == "min" else max
    corner = pick(values, key=lambda name: values[name])
    return corner, float(values[corner])


def margin(row, value):
    """Headroom to the limit in units of the row's scale, below zero where the row is missed."""
    headroom = value - row.limit if row.sense == "min" else row.limit - value
    return headroom / row.scale


def aggregate(rows, results):
    """The worst corner of every row from results[corner][figure]; a missing figure is an error."""
    found = []
    for row in rows:
        values = {}
        for corner, figures in results.items():
            if row.figure not in figures:
                raise AggregateError(f"{row.name}: {row.figure} is missing at {corner}")
            values[corner] = figures[row.figure]
        corner, value = worst(row, values)
        found.append(Worst(row, corner, value, margin(row, value)))
    return found


def objective(found):
    """The smallest margin over the rows in reach, and the rows out of reach beside it."""
    inside = [entry for entry in found if not entry.row.out_of_reach]
    if not inside:
        raise AggregateError("no row in reach to take a margin from")
    least = min(inside, key=lambda entry: entry.margin)
    return least, [entry for entry in found if entry.row.out_of_reach]
