"""The code search of the drift bench: which threshold code to measure next.

A side's trip point (hi = trip_up - VREF, or lo = VREF - trip_dn, in mV)
rises with its own code, one LSB a step, and is not moved by the other
side's code (TH's segments lie above VREF, TL's below, with one current
through both). next_code() takes the codes measured so far on one side and
returns the next one to measure, or None once the best code (closest to the
target, the lower code on a tie) has both its neighbours inside 0..15
measured.
"""
from pondwake import trim as _trim

TARGET_MV = 20.0
FIRST_STEP_MV = 1.5     # the nominal LSB, used until two codes are measured


class SearchError(ValueError):
    """The measured trip points cannot be searched (garbled or not rising)."""


def best_code(seen, target=TARGET_MV):
    """The measured code closest to target (the lower code on a tie):
    pondwake.trim.select_code, the trim procedure's own rule."""
    if not seen:
        raise SearchError("no code measured yet")
    try:
        return _trim.select_code(seen, target)
    except _trim.TrimError as e:
        raise SearchError(str(e)) from e


def next_code(seen, target=TARGET_MV):
    """Next code to measure on one side, or None when the search is done:
    pondwake.trim.next_code with this bench's first step (FIRST_STEP_MV).
    seen: {code: trip point in mV}. Raises SearchError for a code outside
    0..15, a trip point that is not a finite number, or trip points that do
    not rise with the code."""
    try:
        return _trim.next_code(seen, target, FIRST_STEP_MV)
    except _trim.TrimError as e:
        raise SearchError(str(e)) from e
