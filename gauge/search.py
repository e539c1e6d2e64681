from dataclasses import dataclass
import numbers

T_MIN = -35
T_MAX = 35
CONVERSIONS = 64
HALF = CONVERSIONS // 2


class TrimSearchError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    t: int
    sign: int
    coarse: int
    fine: int
    count: int

    @property
    def word(self):
        return trim_word(self.sign, self.coarse, self.fine)


def _is_int(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def _check_code(sign, coarse, fine):
    if not all(_is_int(v) for v in (sign, coarse, fine)):
        raise ValueError("trim code fields must be integers")
    if sign not in (0, 1) or not 0 <= coarse <= 7 or not 0 <= fine <= 7:
        raise ValueError(f"trim code out of range: {sign} {coarse} {fine}")


def correction(sign, coarse, fine):
    _check_code(sign, coarse, fine)
    magnitude = 4 * coarse + fine
    return magnitude if sign == 0 else -magnitude


def canonical_code(t):
    if not _is_int(t):
        raise ValueError(f"correction must be an integer: {t!r}")
    if not T_MIN <= t <= T_MAX:
        raise ValueError(f"correction {t} outside {T_MIN} .. {T_MAX}")
    magnitude = abs(int(t))
    coarse = min(7, magnitude // 4)
    return (0 if t >= 0 else 1), coarse, magnitude - 4 * coarse


def trim_word(sign, coarse, fine):
    _check_code(sign, coarse, fine)
    return (sign << 6) | (coarse << 3) | fine


def _checked_counts(table):
    if not isinstance(table, dict):
        raise TrimSearchError("a count table is a dict {t: count}")
    wanted = range(T_MIN, T_MAX + 1)
    missing = [t for t in wanted if t not in table]
    if missing:
        raise TrimSearchError(f"count table cut short, {len(missing)} codes missing (first t = {missing[0]})")
    extra = [t for t in table if not _is_int(t) or not T_MIN <= t <= T_MAX]
    if extra:
        raise TrimSearchError(f"count table has codes outside {T_MIN} .. {T_MAX}: {extra[:3]}")
    counts = []
    for t in wanted:
        count = table[t]
        if not _is_int(count) or not 0 <= count <= CONVERSIONS:
            raise TrimSearchError(f"count at t = {t} is not an integer from 0 to {CONVERSIONS}: {count!r}")
        counts.append(int(count))
    return counts


def search(table):
    counts = _checked_counts(table)

    # first code, walking up the line, at or below half the conversions
    for index, count in enumerate(counts):
        if count <= HALF:
            break
    else:
        raise TrimSearchError(f"counts never fall to {HALF} (null above t = {T_MAX})")
    t = T_MIN + index
    if count < HALF:
        if index == 0:
            raise TrimSearchError(f"counts start below {HALF} (null below t = {T_MIN})")

        # a tie goes to the smaller correction
        below, above = t - 1, t
        distance_below = abs(counts[index - 1] - HALF)
        distance_above = abs(count - HALF)
        if distance_below < distance_above:
            t = below
        elif distance_below == distance_above and abs(below) < abs(above):
            t = below

    sign, coarse, fine = canonical_code(t)
    return TrimResult(t=t, sign=sign, coarse=coarse, fine=fine, count=counts[t - T_MIN])


def search_all(tables):
    tables = list(tables)
    if not tables:
        raise TrimSearchError("no count tables")
    results = []
    for lane, table in enumerate(tables):
        try:
            results.append(search(table))
        except TrimSearchError as error:
            raise TrimSearchError(f"comparator {lane + 1}: {error}") from None
    return results


def read_table(path):
    rows = {}
    width = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if width is None:
                width = len(fields)
                if width < 2:
                    raise TrimSearchError(f"{path}:{number}: a row needs t and at least one count")
            if len(fields) != width:
                raise TrimSearchError(f"{path}:{number}: {len(fields)} columns where {width} were expected")
            try:
                values = [int(field) for field in fields]
            except ValueError:
                raise TrimSearchError(f"{path}:{number}: not an integer row: {line.strip()!r}") from None
            t = values[0]
            if not T_MIN <= t <= T_MAX:
                raise TrimSearchError(f"{path}:{number}: t = {t} outside {T_MIN} .. {T_MAX}")
            if t in rows:
                raise TrimSearchError(f"{path}:{number}: t = {t} appears twice")
            rows[t] = values[1:]
    if width is None:
        raise TrimSearchError(f"{path}: no count rows")
    tables = [{t: counts[lane] for t, counts in rows.items()} for lane in range(width - 1)]
    for table in tables:
        _checked_counts(table)
    return tables
