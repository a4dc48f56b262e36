import math
import re
import subprocess
import sys

import pytest

from forvref.solver import SolverError, compensated_sigma, optimum, table

ROOT_TWO_OVER_PI = math.sqrt(2.0 / math.pi)


def test_one_piece_closed_form():
    separation = 2.0 * ROOT_TWO_OVER_PI
    assert compensated_sigma(separation, 1) == pytest.approx(math.sqrt(1.0 - 2.0 / math.pi), abs=1e-9)


@pytest.mark.parametrize("separation", [0.01, 0.5, 1.0, 3.0, 20.0])
def test_one_piece_against_formula(separation):
    expected = math.sqrt(1.0 + separation**2 / 4.0 - separation * ROOT_TWO_OVER_PI)
    assert compensated_sigma(separation, 1) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize(
    "pieces, separation_pct, improvement_pct",
    [(1, 159.6, 39.7), (3, 58.6, 80.7)],
)
def test_known_optimum(pieces, separation_pct, improvement_pct):
    separation, improvement = optimum(pieces)
    assert 100.0 * separation == pytest.approx(separation_pct, abs=1.0)
    assert 100.0 * improvement == pytest.approx(improvement_pct, abs=1.0)


def test_one_piece_optimum_exact():
    separation, improvement = optimum(1)
    assert separation == pytest.approx(2.0 * ROOT_TWO_OVER_PI, abs=1e-6)
    assert improvement == pytest.approx(1.0 - math.sqrt(1.0 - 2.0 / math.pi), abs=1e-9)


@pytest.mark.parametrize("pieces", [2, 3, 5])
def test_huge_separation_keeps_middle_pair(pieces):
    # only the two middle settings are ever chosen, as for one piece
    assert compensated_sigma(30.0, pieces) == pytest.approx(compensated_sigma(30.0, 1), rel=1e-12)


@pytest.mark.parametrize("pieces", [1, 3, 5])
def test_tiny_separation_leaves_sigma(pieces):
    assert compensated_sigma(1e-6, pieces) == pytest.approx(1.0, abs=1e-4)


def test_fine_steps_give_uniform_residue():
    separation = 0.01
    assert compensated_sigma(separation, 12) == pytest.approx(separation / math.sqrt(12.0), rel=1e-4)


def test_trends_with_pieces():
    rows = table(5)
    assert [row[0] for row in rows] == [1, 2, 3, 4, 5]
    separations = [row[1] for row in rows]
    improvements = [row[2] for row in rows]
    assert all(later < earlier for earlier, later in zip(separations, separations[1:]))
    assert all(later > earlier for earlier, later in zip(improvements, improvements[1:]))


def test_optimum_is_a_minimum():
    separation, improvement = optimum(3)
    for factor in (0.99, 1.01):
        assert 1.0 - compensated_sigma(factor * separation, 3) < improvement


@pytest.mark.parametrize("pieces", [0, -1, 2.5, "3", True, None, float("nan"), 13])
def test_bad_pieces(pieces):
    with pytest.raises(SolverError, match=re.escape(repr(pieces))):
        optimum(pieces)
    with pytest.raises(SolverError):
        compensated_sigma(1.0, pieces)


@pytest.mark.parametrize("separation", [0, -0.5, math.inf, math.nan, "1", None, False])
def test_bad_separation(separation):
    with pytest.raises(SolverError, match="separation"):
        compensated_sigma(separation, 3)


def test_bad_table_size():
    with pytest.raises(SolverError):
        table(0)


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "forvref.solver", *arguments], capture_output=True, text=True, check=False
    )


def test_cli_prints_table():
    result = run_cli("3")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == 4
    assert lines[3].split()[0] == "3"
    assert float(lines[3].split()[1]) == pytest.approx(58.6, abs=1.0)


@pytest.mark.parametrize("argument", ["three", "2.5", "0"])
def test_cli_bad_argument(argument):
    result = run_cli(argument)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert argument in result.stderr


def test_vast_separation_is_not_nan():
    assert not math.isnan(compensated_sigma(1e300, 3))
