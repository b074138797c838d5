import math

from .stimulus import CharacterizeError

BRACKET_DOUBLINGS = 4
PREDICTED_HALF = 1.0  # ps
BISECTION_STEPS = 16
RESOLUTION = 0.5  # ps


class BracketError(CharacterizeError):
    pass


def bisect(passes, low, high, resolution=RESOLUTION, steps=BISECTION_STEPS, doublings=BRACKET_DOUBLINGS):
    """The least passing value, to `resolution`, of a criterion that passes above some bound.

    `low` must fail and `high` must pass; a bracket that does not hold is widened by doubling its width from its
    other end, at most `doublings` times at each end, so [-10, 10] reaches 310 and -310. The end that was tried and
    moved past becomes the new other end. Returns (least passing value found, greatest failing value, trials)."""
    trials = 0
    if low >= high:
        raise BracketError(f"the bracket {low:g} to {high:g} is empty")
    anchor, width, low_failed = low, high - low, False
    for attempt in range(doublings + 1):
        trials += 1
        if passes(high):
            break
        if attempt == doublings:
            raise BracketError(f"no passing value up to {high:g} after {doublings} doublings")
        width *= 2
        low, high, low_failed = high, anchor + width, True
    anchor, width = high, high - low
    for attempt in range(doublings + 1):
        if low_failed:
            break
        trials += 1
        if not passes(low):
            break
        if attempt == doublings:
            raise BracketError(f"no failing value down to {low:g} after {doublings} doublings")
        width *= 2
        high, low = low, anchor - width
    for step in range(steps):
        if high - low <= resolution:
            break
        middle = (low + high) / 2
        trials += 1
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, low, trials


def reach(data_slew, clock_slew):
    """How far a bracket may be widened from the end that holds: the first-point bracket after its doublings."""
    return 2 ** BRACKET_DOUBLINGS * 4 * max(data_slew, clock_slew)


def first_bracket(data_slew, clock_slew):
    spread = 2 * max(data_slew, clock_slew)
    return -spread, spread


def past_estimate(estimate, low, high, resolution):
    """A secant estimate within the stop of an end is moved past itself, away from that end, by half the stop
    and at most to the stop from that end, so that a trial beyond the transition closes the bracket."""
    if estimate - low < resolution and estimate - low <= high - estimate:
        return low + min(estimate - low + resolution / 2, resolution)
    if high - estimate < resolution:
        return high - min(high - estimate + resolution / 2, resolution)
    return estimate


def search(margin, low, high, limit, resolution=RESOLUTION, steps=BISECTION_STEPS):
    """The least gap whose margin is at most 0, for a margin that passes through 0 once as the gap grows.

    The bracket [low, high] is first made to hold by doubling its span from the end that holds, up to `limit`.
    Then regula falsi (Illinois) narrows it, with a bisection step wherever an end's margin is infinite, that
    is where a trial did not store the value. Returns (least passing gap, greatest failing gap, trials)."""
    if low >= high:
        raise BracketError(f"the bracket {low:g} to {high:g} is empty")
    trials = 0

    def trial(gap):
        nonlocal trials
        trials += 1
        value = margin(gap)
        if math.isnan(value):
            raise CharacterizeError(f"the margin at {gap:g} ps is not a number")
        return value

    # make the bracket hold
    anchor, span = low, high - low
    upper, lower = trial(high), None
    while upper > 0:
        if span >= limit:
            raise BracketError(f"no passing gap up to {high:g} ps")
        span = min(2 * span, limit)
        low, lower, high = high, upper, anchor + span
        upper = trial(high)
    anchor, span = high, high - low
    if lower is None:
        lower = trial(low)
    while lower <= 0:
        if span >= limit:
            raise BracketError(f"no failing gap down to {low:g} ps")
        span = min(2 * span, limit)
        high, upper, low = low, lower, anchor - span
        lower = trial(low)

    # narrow it
    side = None
    for step in range(steps):
        if high - low <= resolution:
            break
        secant = math.isfinite(lower) and lower > 0 >= upper
        if secant:
            gap = past_estimate(high - upper * (high - low) / (upper - lower), low, high, resolution)
        else:
            gap = (low + high) / 2
        value = trial(gap)
        if value <= 0:
            if secant and side == "high":
                lower /= 2
            high, upper, side = gap, value, "high" if secant else None
        else:
            if secant and side == "low":
                upper /= 2
            low, lower, side = gap, value, "low" if secant else None
    return high, low, trials


def extrapolate(slews, values, slew):
    """In proportion to the slew step from the last two points; the last value where there is only one."""
    if len(values) == 1:
        return values[0]
    (before, last), (earlier, latest) = slews[-2:], values[-2:]
    return latest + (latest - earlier) * (slew - last) / (last - before)


def prediction(found, centres, data_slews, clock_slews, i, j):
    """The centre of the first bracket at point (i, j) of a table, or None where the first-point bracket is used.

    The base is the point's value at another corner, or else an extrapolation from the two rows before (along the
    first row, from the two points before). The miss of the base at the point before in the same row, or for the
    first point of a row based on another corner the miss at the first point of the row before, is added."""
    def base(i, j):
        x, y = data_slews[i], clock_slews[j]
        if (x, y) in centres:
            return centres[x, y], "corner"
        if i > 0:
            rows = range(max(i - 2, 0), i)
            return extrapolate([data_slews[k] for k in rows], [found[data_slews[k], y] for k in rows], x), "rows"
        if j > 0:
            columns = range(max(j - 2, 0), j)
            return extrapolate([clock_slews[k] for k in columns], [found[x, clock_slews[k]] for k in columns], y), "row"
        return None, None

    centre, kind = base(i, j)
    if centre is None:
        return None
    before = (i, j - 1) if j > 0 else (i - 1, j) if kind == "corner" and i > 0 else None
    if before and kind != "row":
        earlier, earlier_kind = base(*before)
        if earlier_kind == kind:
            centre += found[data_slews[before[0]], clock_slews[before[1]]] - earlier
    return centre


def search_table(point_margin, data_slews, clock_slews, known=(), centres=(), failing=None):
    """Setup or hold over the index, row by row; `point_margin(data slew, clock slew)` gives the margin of a gap.

    Points in `known` are taken as they are; `centres` are values of another corner. The failing end of each searched
    point's last bracket goes into `failing` where it is given. Returns (rows, trials)."""
    found, centres, trials, rows = dict(known), dict(centres), 0, []
    for i, x in enumerate(data_slews):
        for j, y in enumerate(clock_slews):
            if (x, y) in found:
                continue
            centre = prediction(found, centres, data_slews, clock_slews, i, j)
            low, high = first_bracket(x, y) if centre is None else (centre - PREDICTED_HALF, centre + PREDICTED_HALF)
            try:
                value, below, count = search(point_margin(x, y), low, high, reach(x, y))
            except BracketError as error:
                raise BracketError(f"data slew {x:g} ps, clock slew {y:g} ps: {error}") from None
            found[x, y] = value
            if failing is not None:
                failing[x, y] = below
            trials += count
        rows.append([found[x, y] for y in clock_slews])
    return rows, trials
