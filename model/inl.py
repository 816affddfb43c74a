# Linearity after a two-point trim
import math


class InlError(Exception):
    pass


def log_currents(low, high, count):
    """Currents spaced evenly in log from low to high, both ends included."""
    if not (0.0 < low < high) or count < 2:
        raise InlError("log spacing needs 0 < low < high and two points or more")
    ratio = math.log(high / low) / (count - 1)
    return [low * math.exp(ratio * k) for k in range(count)]


def trim(low_counts, high_counts, low_current, high_current):
    """Offset and gain of the line through the averaged counts at the two trim currents."""
    if not low_counts or not high_counts:
        raise InlError("a trim point has no windows")
    low_mean = sum(low_counts) / len(low_counts)
    high_mean = sum(high_counts) / len(high_counts)
    if high_mean <= low_mean:
        raise InlError(f"trim counts do not rise with current ({low_mean} then {high_mean})")
    gain = (high_mean - low_mean) / (high_current - low_current)
    offset = low_mean - gain * low_current
    return offset, gain


def inl_table(windows, offset, gain, full_scale_current):
    """Error of every window against the trim line, in percent of the full-scale count."""
    full_scale = offset + gain * full_scale_current
    if full_scale <= 0.0:
        raise InlError("full-scale count is not positive")
    rows = []
    for current, count in windows:
        expected = offset + gain * current
        rows.append((current, count, expected, (count - expected) / full_scale * 100.0))
    return rows


def phase_means(windows):
    """Mean count at each current over its windows, in the order the currents first appear."""
    groups = {}
    for current, count in windows:
        groups.setdefault(current, []).append(count)
    if not groups:
        raise InlError("no windows to average")
    sizes = {len(counts) for counts in groups.values()}
    if len(sizes) != 1:
        raise InlError(f"the currents have unequal numbers of windows ({sorted(sizes)})")
    return [(current, sum(counts) / len(counts)) for current, counts in groups.items()]


def worst(rows):
    """Row with the largest error magnitude."""
    if not rows:
        raise InlError("no windows to judge")
    return max(rows, key=lambda row: abs(row[3]))
