"""The code search of the drift bench: which threshold code to measure next.

A side's trip point (hi = trip_up - VREF, or lo = VREF - trip_dn, in mV)
rises with its own code, one LSB a step, and is not moved by the other
side's code (TH's segments lie above VREF, TL's below, with one current
through both). next_code() takes the codes measured so far on one side and
returns the next one to measure, or None once the best code (closest to the
target, the lower code on a tie) has both its neighbours inside 0..15
measured.
"""

TARGET_MV = 20.0
FIRST_STEP_MV = 1.5     # the nominal LSB, used until two codes are measured


class SearchError(ValueError):
    """The measured trip points cannot be searched (garbled or not rising)."""


def best_code(seen, target=TARGET_MV):
    """The measured code closest to target (the lower code on a tie)."""
    if not seen:
        raise SearchError("no code measured yet")
    return min(seen, key=lambda c: (abs(seen[c] - target), c))


def next_code(seen, target=TARGET_MV):
    """Next code to measure on one side, or None when the search is done.

    seen: {code: trip point in mV}. Raises SearchError for a code outside
    0..15, a trip point that is not a finite number, or trip points that do
    not rise with the code."""
    for c, v in seen.items():
        if not isinstance(c, int) or not 0 <= c <= 15:
            raise SearchError(f"code {c!r} is outside 0..15")
        if not isinstance(v, (int, float)) or v != v or v in (float("inf"), float("-inf")):
            raise SearchError(f"trip point {v!r} at code {c} is not a number")
    ks = sorted(seen)
    step = FIRST_STEP_MV
    if len(ks) >= 2:
        step = (seen[ks[-1]] - seen[ks[0]]) / (ks[-1] - ks[0])
        if step <= 0:
            raise SearchError("the trip point does not rise with its code")
    best = best_code(seen, target)
    want = min(15, max(0, best + round((target - seen[best]) / step)))
    todo = [c for c in (want, best - 1, best + 1) if 0 <= c <= 15 and c not in seen]
    return todo[0] if todo else None
