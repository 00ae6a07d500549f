"""Drain and source areas and perimeters of drawn diffusion strips, for the netlists."""

from collections import defaultdict

from ..geometry import GeometryError


def split(strips, gates, width, ends, inner):
    """Area (um2) and perimeter (um) of each device's terminals, keyed by (gate, frozenset of its two nets).

    strips and gates are nets along one diffusion, in nm. A strip is shared equally by the active fingers on
    either side of it, and an outer strip beside a dummy goes to the owners of the strip inside it. Perimeters
    count the gate edges, as Magic does and as the kit's models (permod 1) take them.
    """
    if len(strips) != len(gates) + 1:
        raise GeometryError(f"{len(gates)} gates need {len(gates) + 1} strips, not {len(strips)}")
    dummy = [gates[j] == strips[j] == strips[j + 1] for j in range(len(gates))]
    owners = []
    for j in range(len(strips)):
        owners.append([j - 1] * (j > 0 and not dummy[j - 1]) + [j] * (j < len(gates) and not dummy[j]))
    for j, found in enumerate(owners):
        if not found:
            inside = j + 1 if j == 0 else j - 1
            if strips[inside] != strips[j] or not owners[inside]:
                raise GeometryError(f"strip {j} ({strips[j]}) touches no active finger")
            owners[j] = owners[inside]

    result = merge_into()
    for j, net in enumerate(strips):
        across = ends if j in (0, len(strips) - 1) else inner
        area = across * width * 1e-6
        perimeter = 2 * (across + width) * 1e-3
        for finger in owners[j]:
            key = (gates[finger], frozenset((strips[finger], strips[finger + 1])))
            result[key][net][0] += area / len(owners[j])
            result[key][net][1] += perimeter / len(owners[j])
    return result


def merge_into():
    return defaultdict(lambda: defaultdict(lambda: [0.0, 0.0]))


def merge(into, more):
    for key, nets in more.items():
        for net, (area, perimeter) in nets.items():
            into[key][net][0] += area
            into[key][net][1] += perimeter
    return into


def terminals(found, drain, gate, source):
    """ad, as, pd and ps of the device from drain to source under gate.

    The fingers are found by their drain and source nets, and the gate only tells apart devices on the same
    two nets. A drawing whose gates differ from the netlist's still gives its areas, because that is for
    LVS to find, and a layout fault must not stop the netlist from being written.
    """
    if drain == source:
        raise GeometryError(f"the device under {gate} has its drain and source on one net {drain}")
    nets = frozenset((drain, source))
    matches = [key for key in found if key[1] == nets]
    if len(matches) > 1:
        matches = [key for key in matches if key[0] == gate]
    if len(matches) != 1:
        raise GeometryError(f"no single drawn device lies between {drain} and {source} under {gate}")
    areas = found[matches[0]]
    return areas[drain][0], areas[source][0], areas[drain][1], areas[source][1]
