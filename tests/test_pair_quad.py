import dataclasses

import pytest

from fesmixcells import extraction, magic, sizes, wiring
from fesmixcells.geometry import GeometryError, Layout
from fesmixcells.mixer import pair_sizes, quad_sizes
from fesmixcells.primitives import pair, quad, stack

# the drawings before the redraw held 18.77 fF on XP and 18.78 fF on XN in the pair, 6.38 fF on each X in the quad
PAIR_X = 18.78
QUAD_X = 6.383


def feed(drawn, net, stub, fingers=1):
    drawn.feeds.append((net, stub, stub.y0, fingers))


def strap_network(via1=(0, 740, 260, 1000)):
    """One stub up to a via1, a metal 2 track, one via2 and a metal 3 strap whose far end is the pin."""
    drawn = stack.Drawn(Layout("strap"))
    stub = drawn.add("S", "m1", 0, 0, 260, 1000)
    drawn.add("S", "via1", *via1)
    drawn.add("S", "m2", 0, 700, 2000, 1040)
    drawn.add("S", "via2", 1700, 730, 1980, 1010)
    drawn.add("S", "m3", 1660, 700, 2060, 20700)
    drawn.layout.label("S", drawn.layout.add("m3", 1660, 20300, 2060, 20700))
    feed(drawn, "S", stub)
    return drawn


def test_one_strap_against_a_hand_count():
    # 0.87 um of stub to the cut, one via1 cut, 1.71 um of track to the via2 cut, 19.63 um of strap to the label's
    # centre, or 19.43 um to its near end when the label is held along its length
    hand = (wiring.strap("m1", 870, 260) + wiring.cuts("via1", 1) + wiring.strap("m2", 1710, 340)
            + wiring.cuts("via2", 1) + wiring.strap("m3", 19630, 400))
    assert hand == pytest.approx(11.263, abs=0.001)
    assert stack.resistance(strap_network(), "S", whole=False) == pytest.approx(hand, rel=1e-9)
    assert stack.resistance(strap_network(), "S") == pytest.approx(hand - wiring.strap("m3", 200, 400), rel=1e-9)


def landing(via1):
    """A stub from y = 0 to a landing on a 1 um track that meets its pin 1 um along."""
    drawn = stack.Drawn(Layout("landing"))
    stub = drawn.add("S", "m1", 0, 0, 260, 2000)
    drawn.add("S", "via1", *via1)
    drawn.add("S", "m2", 0, 1000, 2000, 2000)
    drawn.layout.label("S", drawn.layout.add("m2", 1060, 1000, 1200, 2000))
    feed(drawn, "S", stub)
    return drawn


def test_landing_cuts_count_as_magic_writes_them():
    assert stack.landing_height(4) == 1220
    assert len(stack.cut_centres(stack.Drawn(Layout("v")).add("S", "via1", 0, 0, 260, 1220))) == 4
    # 5 nm short of a fourth cut
    assert len(stack.cut_centres(stack.Drawn(Layout("v")).add("S", "via1", 0, 0, 260, 1215))) == 3
    # one cut at 1.5 um, or two at 1.34 and 1.66 um, the upper one through 0.32 um more of stub
    one = wiring.strap("m1", 1500, 260) + wiring.cuts("via1", 1)
    two = wiring.strap("m1", 1340, 260) + wiring.parallel(wiring.cuts("via1", 1),
                                                        wiring.strap("m1", 320, 260) + wiring.cuts("via1", 1))
    track = wiring.strap("m2", 1000, 1000)
    assert stack.resistance(landing((0, 1370, 260, 1630)), "S", whole=False) == pytest.approx(one + track)
    assert stack.resistance(landing((0, 1210, 260, 1790)), "S", whole=False) == pytest.approx(two + track)


def test_a_track_fed_evenly_counts_by_its_pieces():
    # ten stubs 1 um apart on a 1 um track held at the label's inner end, 0.3 um before the first stub
    drawn = stack.Drawn(Layout("track"))
    drawn.add("S", "m2", 0, 0, 10500, 1000)
    drawn.layout.label("S", drawn.layout.add("m2", 0, 0, 200, 1000))
    for k in range(10):
        x = 1000 * k + 500
        stub = drawn.add("S", "m1", x - 130, -2000, x + 130, 1000)
        drawn.add("S", "via1", x - 130, 100, x + 130, 900)
        feed(drawn, "S", stub)
    # each stub: 2.34 um of metal 1 to its lower cut and 0.32 um more to its upper one
    own = wiring.strap("m1", 2340, 260) + wiring.parallel(wiring.cuts("via1", 1),
                                                          wiring.strap("m1", 320, 260) + wiring.cuts("via1", 1))
    # a finger at stub k sees every piece of track up to its own, each carrying the stubs beyond it
    pieces = [wiring.strap("m2", 300, 1000)] + [wiring.strap("m2", 1000, 1000)] * 9
    hand = sum(sum(pieces[j] * (10 - j) / 10 for j in range(k + 1)) for k in range(10)) / 10 + own / 10
    assert stack.resistance(drawn, "S") == pytest.approx(hand, rel=1e-9)
    # against a third of the track's end-to-end resistance, the lump of an even feed, within a tenth
    lump = wiring.strap("m2", 10000, 1000) / 3 + own / 10
    assert stack.resistance(drawn, "S") == pytest.approx(lump, rel=0.1)


@pytest.mark.parametrize("change, message", [
    (lambda d: d.layout.labels.clear(), "has 0 labels"),
    (lambda d: d.layout.label("S", d.layout.add("m3", 1660, 700, 2060, 1100)), "has 2 labels"),
    (lambda d: setattr(d, "layout", relabelled(d.layout, "m2")), "lies on none of its wiring"),
    (lambda d: d.wires.pop(2), "has no m2"),
    (lambda d: d.wires.pop(3), "has no path to its pin"),
    (lambda d: d.feeds.clear(), "carries a finger's current"),
])
def test_broken_wiring_is_refused(change, message):
    drawn = strap_network()
    change(drawn)
    with pytest.raises(GeometryError, match=message):
        stack.resistance(drawn, "S")


def relabelled(layout, layer):
    moved = Layout(layout.name, layout.rects)
    moved.label("S", moved.add(layer, 5000, 5000, 5200, 5200))
    return moved


@pytest.fixture(scope="module")
def drawn_pair():
    return stack.draw(pair.cell(pair_sizes(sizes.read())))


def test_pair_source_path_is_low_and_equal(drawn_pair):
    found = {net: stack.resistance(drawn_pair, net) for net in ("SP", "SN")}
    assert max(found.values()) <= 0.25
    assert abs(found["SP"] - found["SN"]) <= 0.05
    # held at the labels' centres only, the plates under the pins count too
    assert all(stack.resistance(drawn_pair, net, whole=False) > found[net] for net in found)


def test_pair_pins_mirror_and_reach_the_bottom(drawn_pair):
    labels = {label.net: label for label in drawn_pair.layout.labels}
    left = min(box[0] for box in drawn_pair.islands)
    right = max(box[2] for box in drawn_pair.islands)
    sp, sn = labels["SP"], labels["SN"]
    assert (sp.x0 + sn.x1, sp.x1 + sn.x0) == (left + right, left + right)
    assert sp.x1 < (left + right) / 2 < sn.x0
    # only the ring's metal 1 lies under the pins
    below = [r for r in drawn_pair.layout.rects if r.layer in ("m1", "m2", "m3") and r.y1 <= sp.y0
             and r.x1 > sp.x0 and r.x0 < sn.x1]
    assert below == [drawn_pair.ring[0]]


def test_pair_devices_mirror_onto_each_other(drawn_pair):
    left = min(box[0] for box in drawn_pair.islands)
    right = max(box[2] for box in drawn_pair.islands)
    swap = {"P": "N", "N": "P"}
    gates = {(g[0], g[1], g[2], g[3], g[4]) for g in drawn_pair.gates if not g[5]}
    mirrored = {(left + right - x1, y0, left + right - x0, y1, net[0] + swap[net[1]]) for x0, y0, x1, y1, net in gates}
    assert mirrored == gates


def merged(tmp_path, module, read):
    layout = module.layout(read(sizes.read()))
    magic.write(layout, tmp_path)
    path = extraction.extract(tmp_path / "gds" / f"{layout.name}.gds", layout.name, tmp_path / "merged", module.PORTS)
    netlist = extraction.parse(path.read_text())
    totals = {net: value * 1e15 for net, value in extraction.net_capacitance(netlist).items()}

    def between(a, b):
        return 1e15 * sum(extraction.farads(value) for _, x, y, value in netlist.capacitors if {x, y} == {a, b})

    return totals, between


def test_pair_balance_in_its_merged_extraction(tmp_path):
    totals, between = merged(tmp_path, pair, pair_sizes)
    assert abs(totals["GP"] - totals["GN"]) <= 0.5
    assert between("GP", "SP") == pytest.approx(between("GN", "SN"), abs=0.2)
    assert between("GP", "SN") == pytest.approx(between("GN", "SP"), abs=0.2)
    assert abs(totals["XP"] - totals["XN"]) <= 1.0
    assert max(totals["XP"], totals["XN"]) <= PAIR_X


def test_quad_lo_couples_to_both_if_nets_alike(tmp_path):
    totals, between = merged(tmp_path, quad, quad_sizes)
    for lo in ("LOP", "LON"):
        assert between(lo, "IFP") == pytest.approx(between(lo, "IFN"), abs=0.1)
    assert max(totals["XP"], totals["XN"]) <= QUAD_X


@pytest.mark.parametrize("make, message", [
    (lambda: stack.Level(("S",), cuts=0), "cuts of a landing must be an integer of at least 1"),
    (lambda: stack.Level(("S",), 325, plate=True), "cannot hold a via2 array"),
    (lambda: stack.Crossing("A", "B", jog=130), "jog of 130 nm is under 140 nm"),
    (lambda: stack.Crossing("A", "B", bridge=390), "bridge of 390 nm is under 400 nm"),
    (lambda: stack.Crossing("A", "B", centre=12), "off the grid"),
])
def test_options_just_past_their_limits_are_refused(make, message):
    with pytest.raises(GeometryError, match=message):
        make()


def test_options_at_their_limits_are_taken():
    stack.Level(("S",), cuts=1)
    stack.Level(("S",), 330, plate=True)
    stack.Crossing("A", "B", jog=140, bridge=400, centre=10)


def with_channel(cell, index, level, **changes):
    channels = [list(channel) for channel in cell.channels]
    channels[index][level] = dataclasses.replace(channels[index][level], **changes)
    cell.channels = tuple(tuple(channel) for channel in channels)
    return cell


def test_a_landing_taller_than_its_track_is_refused():
    # five cuts need 1.54 um
    stack.draw(with_channel(pair.cell(), 0, 0, width=1540))
    with pytest.raises(GeometryError, match="a landing of 5 via1 cuts is taller than the 1535 nm track"):
        stack.draw(with_channel(pair.cell(), 0, 0, width=1535))


def test_plated_levels_under_the_metal_3_spacing_are_refused():
    stack.draw(with_channel(pair.cell(), 2, 3, space=400))
    with pytest.raises(GeometryError, match="plated levels 2 and 3 of channel 2 are under 400 nm apart"):
        stack.draw(with_channel(pair.cell(), 2, 3, space=395))


def test_crossing_tracks_narrower_than_its_via_are_refused():
    stack.draw(with_channel(pair.cell(), 1, 0, width=280))
    with pytest.raises(GeometryError, match="needs tracks of 280 nm, not 275 nm"):
        stack.draw(with_channel(pair.cell(), 1, 0, width=275))


def test_a_crossing_too_near_a_landing_is_refused():
    cell = pair.cell()
    gate, source = cell.crossings[2]
    cell.crossings = {**cell.crossings, 2: (gate, dataclasses.replace(source, centre=source.centre + 5))}
    with pytest.raises(GeometryError, match="SP lands too near the crossing in channel 2"):
        stack.draw(cell)


@pytest.mark.parametrize("strap, message", [
    (("left", 0, 395), "strap width must be an integer of at least 400"),
    (("up", 0), "neither left nor right"),
    (("left",), "not \\(side, index\\)"),
])
def test_garbled_straps_are_refused(strap, message):
    cell = quad.cell()
    cell.straps = {**cell.straps, "LOP": strap}
    with pytest.raises(GeometryError, match=message):
        stack.draw(cell)


def test_wide_straps_keep_the_wide_metal_spacing():
    cell = pair.cell()
    places = stack.strap_places(cell, 0, 10000)
    # the source strap of 4 um stands 0.4 um from the gate strap outside it
    assert places["SP"][0] - places["GP"][1] == stack.M3_SPACING
    cell.straps = {**cell.straps, "SP": ("left", 0, 2995), "SN": ("right", 0, 2995)}
    places = stack.strap_places(cell, 0, 10000)
    assert places["SP"][0] - places["GP"][1] == stack.STRAP_SPACING


def test_a_mirrored_label_off_its_net_is_refused():
    cell = pair.cell()
    cell.labels = {**cell.labels, "SN": ("mirror", "GP")}
    with pytest.raises(GeometryError, match="the mirror of GP's label does not lie on metal of SN"):
        stack.draw(cell)
