# ----------------------------------------------------------------------------
# pattern.py  ratios, unit orders and pattern strings
# ----------------------------------------------------------------------------

from .kit import OnagerError


def parse_ratio(ratio):
    """'1:4:4' to [1, 4, 4]. Whole numbers of at least one, two or more of them."""
    text = str(ratio).strip()
    parts = text.split(":")
    if len(parts) < 2 or not all(part.strip().isdigit() for part in parts) or any(int(part) < 1 for part in parts):
        raise OnagerError(f"ratio: {ratio!r} is not a ratio of whole numbers; give two or more whole numbers "
                          f"of at least 1 joined by ':', such as 1:4:4")
    return [int(part) for part in parts]


def centroid_order(counts):
    """Units in one row, mirrored about its centre: each device's units spread evenly over both halves.

    counts[i] units of device i. Devices with an odd count share the centre.
    """
    halves = [count // 2 for count in counts]
    marks = sorted(((index + 0.5) / half, device) for device, half in enumerate(halves) for index in range(half))
    half = [device for _, device in marks]
    centre = [device for device, count in enumerate(counts) if count % 2]
    return half + centre + half[::-1]


def parse_pattern(pattern, letters):
    """'ABBA' or 'ABBA/BAAB' to a list of rows of letters, each letter one of letters, each used alike."""
    text = str(pattern).strip().upper()
    rows = [list(row) for row in text.split("/")]
    used = sorted({letter for row in rows for letter in row})
    if not text or any(not row for row in rows) or used != sorted(letters):
        raise OnagerError(f"pattern: {pattern!r} does not match the devices {''.join(sorted(letters))}; "
                          f"give a string of the letters {', '.join(sorted(letters))}, rows joined by '/', "
                          f"such as ABBA or ABBA/BAAB")
    counts = [{letter: row.count(letter) for letter in letters} for row in rows]
    if any(len(set(count.values())) != 1 for count in counts):
        raise OnagerError(f"pattern: {pattern!r} gives the devices unequal finger counts in a row; "
                          f"give each letter equally often in every row, such as ABBA")
    return rows


# ----------------------------------------------------------------------------
# Differential pair patterns
# ----------------------------------------------------------------------------

PAIR_PATTERNS = {"ABBA": ["ABBA"], "ABAB": ["ABAB"], "ABBA/BAAB": ["ABBA", "BAAB"]}


def parse_pair_pattern(pattern):
    """One of the pair patterns, as its list of rows."""
    text = str(pattern).strip().upper().replace(" ", "") if isinstance(pattern, str) else None
    if text not in PAIR_PATTERNS:
        raise OnagerError(f"pattern: {pattern!r} is not a pair pattern; give {', '.join(PAIR_PATTERNS)}")
    return PAIR_PATTERNS[text]


def tile(row, count):
    """The row's letters repeated until each of its two letters appears count times."""
    letters = []
    while len(letters) < 2 * count:
        letters += list(row)
    return letters[:2 * count]
