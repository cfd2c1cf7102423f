# Pool jobs whose errors come back as values

import traceback
from dataclasses import dataclass

# A job that raises in a loky worker makes joblib kill the pool's workers at once. In 10
# of 130 runs of the failing char of tests/test_cli.py on this machine, loky's resource
# tracker then still counted one of the pool's semaphores at exit and printed two warnings
# after the command's one-line error. A job run through guarded returns its error instead,
# so the other jobs finish and the workers stop normally.


@dataclass
class Failed:
    """The error that a job raised, with the worker's traceback as a note."""
    error: Exception


def guarded(function, *arguments):
    """Calls function in a worker, and returns Failed with its error if it raises."""
    try:
        return function(*arguments)
    except Exception as error:
        error.add_note("in a pool worker:\n" + "".join(traceback.format_tb(error.__traceback__)))
        return Failed(error)


def raise_first(outcomes) -> list:
    """The outcomes of a pool as a list, or the error of the first job that failed, in
    the order of the jobs."""
    outcomes = list(outcomes)
    for outcome in outcomes:
        if isinstance(outcome, Failed):
            raise outcome.error
    return outcomes
