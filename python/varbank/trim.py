CODES = 8


def pass_map_from_bits(value):
    """Pass map from the self-test register, bit k set when code k passes."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"pass map register must be an integer, got {value!r}")
    if not 0 <= value < 2**CODES:
        raise ValueError(f"pass map register {value} is outside 0..{2**CODES - 1}")
    return [bool(value >> code & 1) for code in range(CODES)]


def pass_map_from_text(text):
    """Pass map written code 0 first, as in '11000000'."""
    if not isinstance(text, str) or len(text) != CODES or set(text) - {"0", "1"}:
        raise ValueError(f"pass map must be {CODES} characters of 0 and 1, code 0 first, got {text!r}")
    return [character == "1" for character in text]


def _checked(pass_map):
    if isinstance(pass_map, str):
        return pass_map_from_text(pass_map)
    if isinstance(pass_map, int):
        return pass_map_from_bits(pass_map)
    try:
        passes = list(pass_map)
    except TypeError:
        raise ValueError(f"pass map must be a register value, a text or {CODES} booleans, got {pass_map!r}") from None
    if len(passes) != CODES or not all(isinstance(passed, bool) for passed in passes):
        raise ValueError(f"pass map must hold {CODES} booleans, got {pass_map!r}")
    return passes


def passing_runs(pass_map):
    """Runs of consecutive passing codes as (low, high), lowest first."""
    passes = _checked(pass_map)
    runs = []
    low = None
    for code, passed in enumerate(passes + [False]):
        if passed and low is None:
            low = code
        elif not passed and low is not None:
            runs.append((low, code - 1))
            low = None
    return runs


def chosen_window(pass_map):
    """Longest run of passing codes, the higher one on a tie, or None for an empty map.

    A tie goes to the higher run because a later sense edge leaves the bitline
    more swing, and the expected window reaches the top code.
    """
    runs = passing_runs(pass_map)
    if not runs:
        return None
    return max(runs, key=lambda run: (run[1] - run[0], run[0]))


def choose_code(pass_map):
    window = chosen_window(pass_map)
    if window is None:
        return None
    low, high = window
    return (low + high) // 2


def window_low(pass_map):
    window = chosen_window(pass_map)
    return None if window is None else window[0]


def window_high(pass_map):
    window = chosen_window(pass_map)
    return None if window is None else window[1]


def neighbour_fails(chosen, results):
    """Codes among chosen - 1, chosen and chosen + 1 that fail March C-.

    results maps a code to True when it passed. A neighbour outside the code
    range counts as failing. A code inside the range must have a result.
    """
    if isinstance(chosen, bool) or not isinstance(chosen, int) or not 0 <= chosen < CODES:
        raise ValueError(f"chosen code must be an integer in 0..{CODES - 1}, got {chosen!r}")
    fails = 0
    for code in (chosen - 1, chosen, chosen + 1):
        if not 0 <= code < CODES:
            fails += 1
            continue
        if code not in results:
            raise ValueError(f"no March C- result for code {code}")
        passed = results[code]
        if not isinstance(passed, bool):
            raise ValueError(f"result for code {code} must be True or False, got {passed!r}")
        fails += not passed
    return fails
