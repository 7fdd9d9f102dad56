import math


def endpoint_errors(levels):
    """INL and DNL of each code, in LSB, for output levels ordered by code."""
    if len(levels) < 3:
        raise ValueError("a code sweep needs at least three codes")
    if any(not math.isfinite(level) for level in levels):
        raise ValueError("the code sweep holds a value that is not a number")
    codes = len(levels) - 1
    lsb = (levels[-1] - levels[0]) / codes
    if lsb == 0:
        raise ValueError("the end points are equal, so the sweep has no LSB")
    inl = [(level - levels[0]) / lsb - code for code, level in enumerate(levels)]
    dnl = [(levels[code + 1] - levels[code]) / lsb - 1 for code in range(codes)]
    return inl, dnl, lsb


def worst(values):
    """The value of largest magnitude, with its sign and index."""
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return values[index], index


def summary(levels):
    inl, dnl, lsb = endpoint_errors(levels)
    inl_value, inl_code = worst(inl)
    dnl_value, dnl_code = worst(dnl)
    return {"inl_lsb": abs(inl_value), "inl_code": inl_code,
            "dnl_lsb": abs(dnl_value), "dnl_code": dnl_code, "lsb_v": lsb}
