"""The environment that signoff gives a command bench (SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD, ...): one variable's value, or the bench's own
error with the bench's own advice when the variable is missing or empty (benches/lane.py,
benches/mismatch.py, model/characterise/)."""

import os


def env(name, error, advice):
    """The value of the environment variable `name`. Raises error(f"{name} is not set: {advice}")
    when it is not set or empty: error is the caller's exception class, advice its text (how to
    run it through signoff)."""
    value = os.environ.get(name)
    if not value:
        raise error(f"{name} is not set: {advice}")
    return value
