import sympy


def butterworth(order):
    """Element values g1 to gn of the doubly terminated Butterworth ladder with 1 Ohm ends, exact."""
    if not isinstance(order, int) or isinstance(order, bool) or order < 1:
        raise ValueError(f"order {order!r} is no filter order, expected a whole number of at least 1")
    return [sympy.nsimplify(2 * sympy.sin((2 * k - 1) * sympy.pi / (2 * order))) for k in range(1, order + 1)]


def ladder(order):
    """The LC ladder from a 1 Ohm source: shunt capacitors at odd places, series inductors at even ones."""
    return [("C" if k % 2 else "L", k, value) for k, value in enumerate(butterworth(order), start=1)]


def pole_qs(order):
    """Q of each complex pole pair of the Butterworth response, highest last."""
    if order < 1:
        raise ValueError(f"order {order!r} is no filter order")
    qs = [1 / (2 * sympy.cos(sympy.pi * (2 * k - 1) / (2 * order))) for k in range(1, order // 2 + 1)]
    return sorted(qs, key=float)
