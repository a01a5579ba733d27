import re
from itertools import combinations, product

import numpy as np


class LogicError(Exception):
    pass


def vectors(pins):
    return [dict(zip(pins, bits)) for bits in product((0, 1), repeat=len(pins))]


def term_text(term, pins):
    literals = [pin if bit else f"!{pin}" for pin, bit in zip(pins, term) if bit is not None]
    return "&".join(literals) if literals else "1"


def _merge(a, b):
    diff = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(diff) != 1 or a[diff[0]] is None or b[diff[0]] is None:
        return None
    merged = list(a)
    merged[diff[0]] = None
    return tuple(merged)


def _covers(term, minterm):
    return all(t is None or t == m for t, m in zip(term, minterm))


def _primes(ones):
    terms = set(ones)
    primes = set()
    while terms:
        merged, used = set(), set()
        for a, b in combinations(sorted(terms, key=str), 2):
            m = _merge(a, b)
            if m is not None:
                merged.add(m)
                used.update((a, b))
        primes |= terms - used
        terms = merged
    return sorted(primes, key=str)


def _literals(term):
    return sum(bit is not None for bit in term)


def _cover(primes, ones):
    """Fewest primes, then fewest literals, that cover ones: branch on the minterm with the fewest primes."""
    reach = {p: frozenset(m for m in ones if _covers(p, m)) for p in primes}
    best = None

    def cost(terms):
        return len(terms), sum(_literals(t) for t in terms)

    def search(chosen, remaining):
        nonlocal best
        if not remaining:
            if best is None or cost(chosen) < cost(best):
                best = list(chosen)
            return
        if best is not None and len(chosen) + 1 > len(best):
            return
        minterm = min(remaining, key=lambda m: (sum(m in reach[p] for p in primes), m))
        options = sorted((p for p in primes if minterm in reach[p]),
                         key=lambda p: (-len(reach[p] & remaining), _literals(p), str(p)))
        for prime in options:
            search(chosen + [prime], remaining - reach[prime])

    search([], frozenset(ones))
    return best


def sum_of_products(pins, ones):
    """Least sum of prime implicants that covers the minterms in ones (tuples of 0/1)."""
    ones = {tuple(m) for m in ones}
    for minterm in ones:
        if len(minterm) != len(pins) or any(bit not in (0, 1) for bit in minterm):
            raise LogicError(f"minterm {minterm} does not give one 0 or 1 for each of {', '.join(pins)}")
    if not ones:
        raise LogicError("constant 0 output")
    if len(ones) == 2 ** len(pins):
        raise LogicError("constant 1 output")
    chosen = _cover(_primes(ones), sorted(ones))
    return " | ".join(f"({term_text(t, pins)})" for t in sorted(chosen, key=str))


def evaluate(expression, values):
    """Value of a function written by sum_of_products under one input vector."""
    if not re.fullmatch(r"[A-Za-z0-9_!&|() ]+", expression):
        raise LogicError(f"function {expression!r} holds a character other than pins, !, &, | and parentheses")
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    try:
        return bool(eval(text, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()}))
    except NameError as error:
        raise LogicError(f"function {expression!r}: {error}") from None
    except SyntaxError:
        raise LogicError(f"function {expression!r} is not a sum of products") from None


def evaluate_array(expression, values):
    """The same function over arrays of input bits, one element a vector."""
    if not re.fullmatch(r"[A-Za-z0-9_!&|() ]+", expression):
        raise LogicError(f"function {expression!r} holds a character other than pins, !, &, | and parentheses")
    text = expression.replace("!", "~")
    try:
        return np.asarray(eval(text, {"__builtins__": {}}, {k: np.asarray(v, bool) for k, v in values.items()}),
                          bool)
    except NameError as error:
        raise LogicError(f"function {expression!r}: {error}") from None
    except SyntaxError:
        raise LogicError(f"function {expression!r} is not a sum of products") from None


def sensitizing(pins, table, pin):
    """Side states under which toggling pin toggles the output, each with its sense."""
    if pin not in pins:
        raise LogicError(f"{pin} is not one of {', '.join(pins)}")
    missing = [v for v in product((0, 1), repeat=len(pins)) if v not in table]
    if missing:
        raise LogicError(f"truth table lacks {len(missing)} of {2 ** len(pins)} vectors, first {missing[0]}")
    others = [p for p in pins if p != pin]
    found = []
    for side in vectors(others):
        low = table[tuple({**side, pin: 0}[p] for p in pins)]
        high = table[tuple({**side, pin: 1}[p] for p in pins)]
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def when_text(side):
    return "&".join(pin if bit else f"!{pin}" for pin, bit in side.items())
