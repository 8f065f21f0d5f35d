# ============================================================================
# metrics.py   ideal transfer and code error of the column
# ============================================================================

STEP = 128
FULL_CODE = 31


def dot(inputs, weights):
    if len(inputs) != len(weights):
        raise ValueError(f"{len(inputs)} inputs against {len(weights)} weights")
    return sum(x * w for x, w in zip(inputs, weights))


def ideal_code(total):
    if total < 0:
        raise ValueError(f"negative sum {total}")
    return total // STEP + 1


def code_error(code, total):
    """Distance in LSB from D = floor(S / 128) + 1, ties included."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"code {code!r} is not an integer")
    if not 0 <= code <= FULL_CODE:
        raise ValueError(f"code {code} is outside 0..{FULL_CODE}")
    return abs(code - ideal_code(total))


def worst_error(codes, vectors):
    """Largest code error over paired codes and (inputs, weights) vectors, with its index."""
    codes = list(codes)
    vectors = list(vectors)
    if not codes:
        raise ValueError("no codes")
    if len(codes) != len(vectors):
        raise ValueError(f"{len(codes)} codes for {len(vectors)} vectors")
    errors = [code_error(code, dot(*vector)) for code, vector in zip(codes, vectors)]
    index = max(range(len(errors)), key=errors.__getitem__)
    return errors[index], index
