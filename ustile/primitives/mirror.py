"""Interdigitated current mirror in one row."""

import re
from fractions import Fraction

from ustile import kit
from ustile.devices import mos

DUMMY = "-"
REFERENCE = "A"


def centroids(pattern):
    """Mean finger position of each group, as exact fractions."""
    positions = {}
    for index, letter in enumerate(pattern):
        positions.setdefault(letter, []).append(index)
    return {letter: Fraction(sum(places), len(places)) for letter, places in positions.items()}


def assign_strips(pattern, source):
    """Strip nets for a row, or None when drains cannot be shared.

    Strips alternate source and drain; a drain strip between two fingers
    must belong to one group.
    """
    for first_is_source in (True, False):
        strips = []
        ok = True
        for index in range(len(pattern) + 1):
            is_source = (index % 2 == 0) == first_is_source
            if is_source:
                strips.append(source)
                continue
            neighbours = {pattern[i] for i in (index - 1, index) if 0 <= i < len(pattern)}
            if len(neighbours) != 1:
                ok = False
                break
            strips.append(neighbours.pop())
        if ok:
            return strips
    return None


def check_pattern(pattern, ratio=None):
    if not re.fullmatch(r"[A-Z]+", pattern or ""):
        raise ValueError(f"pattern {pattern!r} must be capital letters, one a finger")
    groups = sorted(set(pattern))
    if REFERENCE not in groups or len(groups) < 2:
        raise ValueError(f"pattern {pattern!r} needs the reference group A and at least one output")
    centres = centroids(pattern)
    for letter in groups:
        if centres[letter] != centres[REFERENCE]:
            raise ValueError(
                f"pattern {pattern!r}: group {letter} is centred at finger {float(centres[letter]):g}, "
                f"the reference at {float(centres[REFERENCE]):g}"
            )
    if ratio is not None:
        counts = [pattern.count(letter) for letter in groups]
        if len(ratio) != len(groups) or any(r <= 0 for r in ratio):
            raise ValueError(f"ratio {ratio} does not name one positive number for each of {''.join(groups)}")
        if any(Fraction(count, counts[0]) != Fraction(r, ratio[0]) for count, r in zip(counts, ratio)):
            raise ValueError(f"pattern {pattern!r} gives {':'.join(map(str, counts))}, not the ratio {ratio}")
    if assign_strips(pattern, "S") is None:
        raise ValueError(f"pattern {pattern!r}: fingers of two groups would share a drain strip")
    return groups


def mirror(layout, device, w_um, l_um, pattern, drains, supply, substrate=None,
           ratio=None, dummies=1, kit_name=kit.NAME):
    """A row of fingers: the reference group A is diode connected.

    drains maps each group letter to its drain net; A's net is also the
    gate of every active finger.
    """
    kit.check_kit(kit_name)
    info = kit.mos(device)
    groups = check_pattern(pattern, ratio)
    if set(drains) != set(groups):
        raise ValueError(f"drains name {''.join(sorted(drains))}, the pattern has {''.join(groups)}")
    if dummies < 1:
        raise ValueError(f"{dummies} dummies: the row needs at least one at each end")
    w, l = kit.nm(w_um), kit.nm(l_um)
    labels = DUMMY * dummies + pattern + DUMMY * dummies
    strips = assign_strips(pattern, supply)
    strips = [drains.get(net, net) for net in strips]
    strips = [supply] * dummies + strips + [supply] * dummies
    name = f"mirror_{device}_w{w}_l{l}_{pattern}_d{dummies}"
    return mos.row(layout, name, device, w, l, labels, strips,
                   gate_net=drains[REFERENCE], body_net=supply,
                   substrate_net=substrate if info["polarity"] == "p" else None,
                   dummy=DUMMY)
