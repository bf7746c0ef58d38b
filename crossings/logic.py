# Truth tables, functions and arcs

from dataclasses import dataclass
from itertools import combinations, product


class LogicError(Exception):
    """A truth table that does not give a clean logic function."""


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    in_edge: str
    out_edge: str
    side: tuple  # ((pin, level), ...) of the other inputs

    @property
    def key(self):
        side = ",".join(f"{name}={level}" for name, level in self.side) or "-"
        return f"{self.related_pin}>{self.pin}:{self.in_edge}:{side}"

    @property
    def sense(self):
        return "positive_unate" if self.in_edge == self.out_edge else "negative_unate"


def logic_level(value, vdd):
    """Read an output voltage as 0 or 1; anything between 10% and 90% is an error."""
    if value <= 0.1 * vdd:
        return 0
    if value >= 0.9 * vdd:
        return 1
    raise LogicError(f"output at {value:.3f} V is not within 10% of a rail ({vdd} V)")


def vectors(inputs):
    return list(product((0, 1), repeat=len(inputs)))


def implicants(minterms, width):
    """Prime implicants by Quine-McCluskey; terms are strings of 0, 1 and -."""
    terms = {format(m, f"0{width}b") for m in minterms}
    primes = set()
    while terms:
        merged, used = set(), set()
        for a, b in combinations(sorted(terms), 2):
            differ = [i for i in range(width) if a[i] != b[i]]
            if len(differ) == 1 and "-" not in (a[differ[0]], b[differ[0]]):
                merged.add(a[:differ[0]] + "-" + a[differ[0] + 1:])
                used.update((a, b))
        primes |= terms - used
        terms = merged
    return primes


def covers(term, minterm, width):
    bits = format(minterm, f"0{width}b")
    return all(t in ("-", b) for t, b in zip(term, bits))


def minimum_cover(primes, minterms, width):
    """Greedy cover after the essential implicants; exact for the small cells here."""
    chosen, left = [], set(minterms)
    for m in sorted(minterms):
        owners = [p for p in primes if covers(p, m, width)]
        if len(owners) == 1 and owners[0] not in chosen:
            chosen.append(owners[0])
    left -= {m for m in minterms for p in chosen if covers(p, m, width)}
    while left:
        best = max(sorted(primes), key=lambda p: sum(covers(p, m, width) for m in left))
        chosen.append(best)
        left -= {m for m in left if covers(best, m, width)}
    return sorted(chosen)


def function_string(inputs, table):
    """Liberty function of an output from {vector: level}; inputs ordered as vectors."""
    width = len(inputs)
    minterms = [int("".join(map(str, v)), 2) for v in vectors(inputs) if table[v] == 1]
    if not minterms:
        raise LogicError("output is constant 0")
    if len(minterms) == 2 ** width:
        raise LogicError("output is constant 1")
    products = []
    for term in minimum_cover(implicants(minterms, width), minterms, width):
        literals = [name if bit == "1" else f"!{name}"
                    for name, bit in zip(inputs, term) if bit != "-"]
        products.append("&".join(literals))
    if len(products) == 1:
        return products[0]
    return "|".join(f"({p})" if "&" in p else p for p in products)


def arcs_of(inputs, output, table):
    """Every sensitised arc of an output: related pin, edge and side state."""
    arcs = []
    for index, pin in enumerate(inputs):
        others = [name for name in inputs if name != pin]
        for side in product((0, 1), repeat=len(others)):
            low = list(side[:index]) + [0] + list(side[index:])
            high = list(side[:index]) + [1] + list(side[index:])
            before, after = table[tuple(low)], table[tuple(high)]
            if before == after:
                continue
            state = tuple(zip(others, side))
            rise_out = "rise" if after == 1 else "fall"
            fall_out = "fall" if after == 1 else "rise"
            arcs.append(Arc(pin, output, "rise", rise_out, state))
            arcs.append(Arc(pin, output, "fall", fall_out, state))
    return arcs


def unateness(inputs, table, pin):
    """positive_unate, negative_unate or non_unate of pin in a truth table."""
    index = inputs.index(pin)
    rises = falls = False
    for vector in vectors(inputs):
        if vector[index] == 0:
            high = vector[:index] + (1,) + vector[index + 1:]
            if table[high] > table[vector]:
                rises = True
            elif table[high] < table[vector]:
                falls = True
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    if falls:
        return "negative_unate"
    raise LogicError(f"output does not depend on {pin}")
