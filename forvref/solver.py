"""Optimal separation of a CAT's settings against Gaussian variation."""

import math
import sys
from numbers import Integral, Real

MAX_PIECES = 12
SEARCH_SPAN = (1e-5, 4.0)
SCAN_POINTS = 240
TOLERANCE = 1e-8
TAIL_LIMIT = 40.0
GOLDEN = (math.sqrt(5.0) - 1.0) / 2.0


class SolverError(ValueError):
    """Inputs the separation solver cannot use."""


def _pieces(pieces):
    if isinstance(pieces, bool) or not isinstance(pieces, Integral):
        raise SolverError(f"pieces must be a whole number, got {pieces!r}")
    if not 1 <= pieces <= MAX_PIECES:
        raise SolverError(f"pieces must be from 1 to {MAX_PIECES}, got {pieces!r}")
    return int(pieces)


def _separation(separation):
    if isinstance(separation, bool) or not isinstance(separation, Real):
        raise SolverError(f"separation must be a number, got {separation!r}")
    if not math.isfinite(separation) or separation <= 0:
        raise SolverError(f"separation must be positive and finite, got {separation!r}")
    return float(separation)


def _density(x):
    if math.isinf(x):
        return 0.0
    return math.exp(-0.5 * x * x) / math.sqrt(2.0 * math.pi)


def _upper_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def _window(centre, low, high):
    """Integral of (x - centre)^2 times the normal density from low to high, with 0 <= low < high."""
    mass = _upper_tail(low) - _upper_tail(high)
    high_term = 0.0 if math.isinf(high) else (high - 2.0 * centre) * _density(high)
    return (1.0 + centre * centre) * mass + (low - 2.0 * centre) * _density(low) - high_term


def compensated_sigma(separation, pieces):
    """Standard deviation, for a unit sigma, left after the nearest of the 2^pieces settings is kept."""
    separation = _separation(separation)
    pieces = _pieces(pieces)

    # upper half only, as the settings are symmetric about 0
    half = 2 ** (pieces - 1)
    variance = 0.0
    for index in range(half):
        low = index * separation
        # stop where the normal density underflows, to keep inf * 0 out of the sum
        if low > TAIL_LIMIT:
            break
        centre = (index + 0.5) * separation
        high = math.inf if index == half - 1 else (index + 1) * separation
        variance += _window(centre, low, high)
    return math.sqrt(2.0 * variance)


def _golden(function, low, high):
    inner_low = high - GOLDEN * (high - low)
    inner_high = low + GOLDEN * (high - low)
    value_low, value_high = function(inner_low), function(inner_high)
    while high - low > TOLERANCE:
        if value_low < value_high:
            high, inner_high, value_high = inner_high, inner_low, value_low
            inner_low = high - GOLDEN * (high - low)
            value_low = function(inner_low)
        else:
            low, inner_low, value_low = inner_low, inner_high, value_high
            inner_high = low + GOLDEN * (high - low)
            value_high = function(inner_high)
    return 0.5 * (low + high)


def optimum(pieces):
    """(separation, improvement) as fractions of sigma, at the separation with the least compensated sigma."""
    pieces = _pieces(pieces)

    def sigma(separation):
        return compensated_sigma(separation, pieces)

    # coarse geometric scan, then a golden-section search between the best point's neighbours
    low, high = SEARCH_SPAN
    ratio = (high / low) ** (1.0 / (SCAN_POINTS - 1))
    grid = [low * ratio**step for step in range(SCAN_POINTS)]
    best = min(range(SCAN_POINTS), key=lambda step: sigma(grid[step]))
    if best in (0, SCAN_POINTS - 1):
        raise SolverError(f"no interior optimum for {pieces} pieces between {low} and {high} sigma")
    separation = _golden(sigma, grid[best - 1], grid[best + 1])
    return separation, 1.0 - sigma(separation)


def table(max_pieces=5):
    """Rows of (pieces, separation, improvement) for 1 to max_pieces pieces."""
    max_pieces = _pieces(max_pieces)
    return [(pieces, *optimum(pieces)) for pieces in range(1, max_pieces + 1)]


def main(arguments):
    if len(arguments) > 1:
        raise SolverError(f"expected at most one argument, the number of pieces, got {len(arguments)}")
    max_pieces = 5
    if arguments:
        try:
            max_pieces = int(arguments[0])
        except ValueError:
            raise SolverError(f"pieces must be a whole number, got {arguments[0]!r}") from None
    rows = table(max_pieces)
    print(" n  separation_pct  improvement_pct")
    for pieces, separation, improvement in rows:
        print(f"{pieces:2d}  {100.0 * separation:14.2f}  {100.0 * improvement:15.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SolverError as error:
        sys.exit(f"solver: {error}")
