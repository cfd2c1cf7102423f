# Pool jobs whose errors come back as values

import pytest
from joblib import Parallel, delayed

from ivory_span.spice import pool
from ivory_span.spice.ngspice import NgspiceError


def half(value):
    if value < 0:
        raise NgspiceError(f"negative {value}")
    return value / 2


def test_guarded_returns_the_value():
    assert pool.guarded(half, 3) == 1.5


def test_guarded_returns_the_error_with_the_worker_traceback():
    outcome = pool.guarded(half, -1)
    assert isinstance(outcome, pool.Failed) and str(outcome.error) == "negative -1"
    assert "in a pool worker" in outcome.error.__notes__[0] and "half" in outcome.error.__notes__[0]


def test_raise_first_keeps_the_outcomes():
    assert pool.raise_first(iter([1.0, 2.0])) == [1.0, 2.0]


@pytest.mark.parametrize("values, first", [([2, -1, -2], "negative -1"), ([2, -2, -1], "negative -2")])
def test_raise_first_raises_the_error_of_the_first_failed_job(values, first):
    with pytest.raises(NgspiceError) as raised:
        pool.raise_first(pool.guarded(half, value) for value in values)
    assert str(raised.value) == first


def test_a_failed_job_comes_back_from_a_loky_pool_and_the_others_finish():
    outcomes = Parallel(n_jobs=2, backend="loky")(delayed(pool.guarded)(half, value) for value in (4, -3, 6))
    assert outcomes[0] == 2.0 and outcomes[2] == 3.0
    assert isinstance(outcomes[1], pool.Failed) and str(outcomes[1].error) == "negative -3"
    with pytest.raises(NgspiceError, match="negative -3"):
        pool.raise_first(outcomes)
