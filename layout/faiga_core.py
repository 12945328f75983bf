import sys

from common import Hbt, Resistor, Sink, box, cuts, fill, hbt_row, join, label, place, region, stack, start, tap, write

STEERING_RISER = 40.1
UNIT = 6.7
CE = 9.65
GROUND_RAIL = 111.0


def collector_up(device, top_y, half=2.0):
    """Metal1 tab from the collector strip up to a via stack onto Metal3 ending at top_y."""
    box("Metal1", device.middle - half, device.c[1], device.middle + half, top_y)
    stack(device.middle - half, top_y - 1.4, device.middle + half, top_y, "Metal1", "Metal3")
    return device.middle


def base_up(device, side, top_y, width=1.0):
    """Base strip carried past the device end and up a Metal1 line to a stack onto Metal3."""
    x = device.b[0] - 1.4 - width if side == "left" else device.b[2] + 0.6
    box("Metal1", min(x, device.b[0]), device.b[1], max(x + width, device.b[2]), device.b[3])
    box("Metal1", x, device.b[1], x + width, top_y)
    stack(x, top_y - 2.0, x + width, top_y, "Metal1", "Metal3")
    return x + width / 2


def drop(x, y, level, half, metal="Metal3"):
    """Riser between a pin at y and a Metal4 track at level. Pins below a channel rise on Metal3;
    pins above come down on Metal3, or on Metal5 where they would meet a riser from below."""
    if y < level or metal == "Metal3":
        box("Metal3", x - half, min(y, level), x + half, max(y, level))
        return "Metal3"
    box("Metal5", x - half, level, x + half, y)
    return "Metal5"


def base_end(device, end, top_y):
    """Base strip of a row-end device carried out to a Metal1 line up to a stack onto Metal3 at top_y."""
    sign = -1 if end == "left" else 1
    edge = device.b[0] if end == "left" else device.b[2]
    line = sorted((edge + sign * 2.0, edge + sign * 2.5))
    x1, x2 = sorted((edge, line[0] if end == "left" else line[1]))
    box("Metal1", x1, device.b[1], x2, device.b[3])
    box("Metal1", line[0], device.b[1], line[1], top_y)
    stack(line[0], top_y - 1, line[1], top_y, "Metal1", "Metal3")
    return sum(line) / 2


def gain_pair(y):
    """Pair as one common-centroid ABBA row; each device has its own RE and CE segment to the tail."""
    row = hbt_row(10, -47.6, y, ["XQ1a", "XQ2a", "XQ2b", "XQ1b"])
    tail_low, tail_high = y - 14.53, y - 12.64
    for number, (device, side) in enumerate(zip(row, "pnnp")):
        centre = device.middle
        suffix = f"{side}{1 + number // 2}"
        segment = Resistor(7, 0.75, centre - 3.5, y - 12.51, f"XRE{suffix}")

        # emitter and tail heads
        box("Metal2", centre - 3, segment.high[1], centre + 3, device.e[1] + 0.3)
        stack(centre - 3.4, segment.high[1], centre + 3.4, segment.high[3] + 1.2, "Metal1", "Metal2")
        stack(centre - 3.4, tail_low + 0.2, centre + 3.4, segment.low[3], "Metal1", "Metal2")

        # ce top plate through topmetal2, link to the other device of the side
        stack(centre - 2, y - 10.98, centre + 2, y - 6.98, "Metal2", "TopMetal2")
        link = "Metal3" if side == "p" else "Metal4"
        box(link, centre - 2, y - 7.5, centre + 2, y - 5.93)
        cap_top = tail_low - 1.3
        place("cmim", f"XCE{suffix}", centre - CE / 2, cap_top - CE, w=f"{CE}u", l=f"{CE}u")
        box("TopMetal2", centre - 2, cap_top - 3, centre + 2, y - 6.98)
        box("TopMetal2", centre - 3, cap_top - 7.5, centre + 3, cap_top - 1.5)
        cuts("TopVia2", centre - 2.5, cap_top - 7, centre + 2.5, cap_top - 2, 0.9, 1.96)

        # ce bottom plate to the tail
        stack(centre + 4.6, tail_low, centre + 7.2, tail_high, "Metal2", "Metal5")
        box("Metal5", centre + 4, cap_top - 0.65, centre + 7.2, tail_high)
    for side, metal in (("p", "Metal3"), ("n", "Metal4")):
        ends = [device.middle for device, s in zip(row, "pnnp") if s == side]
        box(metal, min(ends) - 2, y - 6.33, max(ends) + 2, y - 5.93)
    box("Metal2", row[0].left, tail_low, row[-1].right, tail_high)

    # tail sink in two halves
    sink_y = tail_low - 22.5
    gates = []
    tap(-41.0, sink_y - 3.0, 41.0, sink_y - 2.0)
    for x, drop_x in ((-41.0, -24.0), (8.14, 24.0)):
        sink = Sink(10, 37, x, sink_y, "XMt")
        sink.to_tap(sink_y - 2.0)
        sink.to_ground(sink.source[1], sink.source[3], -GROUND_RAIL, GROUND_RAIL)
        box("Metal2", drop_x - 2, sink.drain[1], drop_x + 2, tail_low)
        stack(*sink.gate, "Metal1", "Metal4")
        gates.append(sink.gate)

    # collectors and bases to the channel
    levels = {"emp": y + 8.5, "bufn": y + 10.3, "bufp": y + 11.9, "emn": y + 13.7}
    pins = {"emp": [(-STEERING_RISER, levels["emp"], 1.0)], "emn": [(STEERING_RISER, levels["emn"], 1.0)],
            "bufn": [], "bufp": [(row[0].left + 0.5, levels["bufp"], 0.5), (row[-1].right - 0.5, levels["bufp"], 0.5)]}
    for device, side, base_side in zip(row, "pnnp", ("left", "right", "left", "right")):
        pins["emp" if side == "n" else "emn"].append((collector_up(device, y + 6), y + 6, 1.0))
        pins["bufn" if side == "n" else "bufp"].append((base_up(device, base_side, y + 6, width=1.4), y + 6, 0.7))
    channel(pins, {net: (level, 0.5, 0.5 if net.startswith("em") else 0.6) for net, level in levels.items()})
    tracks = levels
    return row, tracks, gates

def steering(side, y, top_y, emitter_track):
    """Two rows a side, each one cascode beside three steering devices. Each collector rises on a
    Metal3 column to the channel, and the emitters meet on a Metal5 plane fed by the pair collector."""
    x0, order = (-60.2, "sssc") if side == "p" else (2.0, "csss")
    outer, inner = ("left", "right") if side == "p" else ("right", "left")
    cascodes = ["XQ4a", "XQ4b"] if side == "p" else ["XQ3a", "XQ3b"]
    steers = [f"XQ{6 if side == 'p' else 5}{letter}" for letter in "abcdef"]
    names = [[steers[0], steers[1], steers[2], cascodes[0]], [steers[3], steers[4], steers[5], cascodes[1]]]
    if side == "n":
        names = [list(reversed(row)) for row in names]
    rows = [hbt_row(5, x0, level, row) for level, row in zip((y, y + 9.4), names)]
    for row in rows:
        join(row, "e")
        join([device for device, kind in zip(row, order) if kind == "s"], "b")
        for device in row:
            if side == "p":
                tab, emitter = (device.x + 7.1, device.x + 8.3), (device.x - 0.9, device.x + 6.3)
            else:
                tab, emitter = (device.x - 0.9, device.x + 0.3), (device.x + 1.1, device.x + 8.3)
            box("Metal1", tab[0], device.c[1], tab[1], device.top + 2.0)
            stack(tab[0], device.top + 0.2, tab[1], device.top + 2.0, "Metal1", "Metal3")
            stack(emitter[0], device.e[1], emitter[1], device.e[3], "Metal2", "Metal5")
        steer_end = row[0] if side == "p" else row[-1]
        pins = {"vctrl": [(base_end(steer_end, outer, top_y), top_y)],
                "vcas": [(base_end(row[order.index("c")], inner, top_y), top_y)]}
    for device, kind in zip(rows[0], order):
        centre = device.x + 7.7 if side == "p" else device.x - 0.3
        half = 0.3
        box("Metal3", centre - half, device.top + 0.2, centre + half, top_y)
        pins.setdefault(f"mid{side}" if kind == "c" else f"st{side}", []).append((centre, top_y, half))

    # emitter plane, slotted over the collector columns to keep them off it
    plane = region(rows[0][0].left, y - 3.6, rows[0][-1].right, rows[1][0].top + 0.1)
    for x, _, half in pins[f"mid{side}"] + pins[f"st{side}"]:
        plane -= region(x - half - 1.0, rows[0][0].top, x + half + 1.0, rows[1][0].top + 0.1)
    fill("Metal5", plane)
    riser = STEERING_RISER * (-1 if side == "p" else 1)
    box("Metal3", riser - 1, emitter_track, riser + 1, y - 2.6)
    stack(riser - 1, y - 3.6, riser + 1, y - 2.6, "Metal3", "Metal5")
    return pins


def compensation(side, top_y, low_y, riser):
    """Replica pair of a side: three Q8 units in a row from the loads outward and four Q7 units
    centred under it. Every emitter reaches one Metal3 plane through the same four Via2 cuts, so
    no copy sees more wiring than another. The Q8 collectors leave at the inner end and the
    injection resistor hangs from the outer end."""
    sign = -1 if side == "p" else 1
    inner = 32.75

    def row(nx, count, start, y, prefix):
        width = 1.85 * (nx - 1) + UNIT
        devices = []
        for step, letter in zip(range(count), "abcd"):
            middle = sign * (start + width * (step + 0.5))
            devices.append(Hbt(nx, middle - 0.925 * (nx - 1), y, f"{prefix}{side}{letter}"))
        return sorted(devices, key=lambda device: device.x)

    q8_width = 1.85 * 2 + UNIT
    upper = row(3, 3, inner, top_y, "XQ8")
    lower = row(1, 4, inner + (3 * q8_width - 4 * UNIT) / 2, low_y, "XQ7")
    centre = sign * (inner + 1.5 * q8_width)
    first, last = (upper[-1], upper[0]) if side == "p" else (upper[0], upper[-1])
    pins = {}

    # emitters on one plane
    plane = region()
    for devices in (upper, lower):
        join(devices, "b")
        for left, right in zip(devices, devices[1:]):
            box("Metal1", left.c[2] - 0.1, left.c[1], right.c[0] + 0.1, left.c[1] + 0.24)
        for device in devices:
            for finger in range(device.nx):
                x = device.x + 1.85 * finger
                stack(x - 0.9, device.e[1], x + 0.9, device.y - 0.1, "Metal2", "Metal3")
        plane += region(devices[0].e[0] + 0.025, devices[0].y - 2.2, devices[-1].e[2] - 0.025, devices[0].y - 0.1)
    # the plane starts above the stn landings under the n-side Q7 row
    plane += region(lower[0].left, low_y - 2.2, lower[-1].right, top_y - 2.2)
    plane -= region(riser - 0.65, low_y - 2.2, riser + 0.65, low_y - 1.0)
    fill("Metal3", plane)
    pins[f"comp{side}"] = [(centre, low_y - 2.2)]

    # q8 collectors on a line beside the loads
    line = sorted((sign * 32.15, sign * 32.55))
    edge = first.c[2] if side == "p" else first.c[0]
    box("Metal1", edge + sign * 0.1, first.c[1], line[0] if side == "p" else line[1], first.c[1] + 0.24)
    pins[f"line{side}"] = line

    # q8 bases down the gap at the inner end, q7 bases down from the second unit
    gap = sign * (inner + (3 * q8_width - 4 * UNIT) / 4)
    end = first.b[2] if side == "p" else first.b[0]
    box("Metal1", end, first.b[1], gap - sign * 0.2, first.b[3])
    q7 = lower[-2] if side == "p" else lower[1]
    for x, y, net in ((gap, top_y, "vctrl"), (q7.x, low_y, "vcas")):
        box("Metal1", x - 0.2, y - 4.1, x + 0.2, y - 1.02)
        stack(x - 0.2, y - 4.1, x + 0.2, y - 3.5, "Metal1", "Metal3")
        pins[net] = [(x, y - 4.1, 0.2)]

    # q7 collectors inward to the end dummy of the load row
    closest = lower[-1] if side == "p" else lower[0]
    edge = closest.c[2] if side == "p" else closest.c[0]
    span = sorted((edge + sign * 0.1, sign * 29.0))
    box("Metal1", span[0], low_y + 1.01, span[1], low_y + 1.51)
    pins["vcc"] = [(sorted((sign * 29.0, sign * 29.48)), low_y + 1.01)]

    # injection resistor, its signal head on the last collector strip
    body = last.left - 1.4 if side == "p" else last.right + 0.9
    resistor = Resistor(0.5, 2, body, last.c[1] - 2.13, f"XRi{side}")
    head = resistor.high[2] if side == "p" else resistor.high[0]
    edge = last.c[0] if side == "p" else last.c[2]
    box("Metal1", head, last.c[1], edge - sign * 0.1, last.c[1] + 0.24)
    # the head alone is under the minimum area of the via pads
    x1, y1, x2, y2 = resistor.low
    stack(x1, y1 - 0.1, x2, y2, "Metal1", "Metal5")
    edge = sign * 101.0
    box("Metal5", x2 if side == "p" else x1, y1, edge, y2)
    label("Metal5", f"inj{side}", edge - sign * 0.3, (y1 + y2) / 2)
    return pins


def loads(y):
    """Load and steering-collector resistors interdigitated in one row between dummies. Their vcc heads
    face down onto a Metal2 strap; their signal heads face up, where the two halves of each load meet
    on a Metal2 strap that the follower's base resistor taps from above."""
    kinds = ["dummy", "stp", "stn", "midp", "midn", "midn", "midp", "stn", "stp", "dummy"]
    names = ["dummy", "XRSp1", "XRSn1", "XRLp1", "XRLn1", "XRLn2", "XRLp2", "XRSn2", "XRSp2", "dummy"]
    lengths = {"mid": 1.66, "st": 2.345, "dummy": 2.345}
    top_bar = y + max(lengths.values()) + 0.43
    supply = (y - 1.43, y - 0.13)
    straps = {"midn": (top_bar + 0.1, top_bar + 1.4), "midp": (top_bar + 2.4, top_bar + 3.7)}
    pins = {}
    for index, (kind, name) in enumerate(zip(kinds, names)):
        x = -29.5 + 6 * index
        length = lengths["dummy" if kind == "dummy" else kind[:-1]]
        segment = Resistor(5, length, x, y, name)
        box("Metal1", x + 0.02, supply[0], x + 4.98, segment.low[3])
        stack(x + 0.5, supply[0], x + 4.5, supply[1], "Metal1", "Metal2")
        if kind == "dummy":
            stack(x + 0.5, segment.high[1], x + 4.5, segment.high[3], "Metal1", "Metal2")
            box("Metal2", x + 0.5, supply[0], x + 1.5, segment.high[3])
            continue
        box("Metal1", x + 0.02, segment.high[1], x + 4.98, straps["midn" if kind == "midn" else "midp"][1])
        if kind in straps:
            stack(x + 0.5, straps[kind][0], x + 4.5, straps[kind][1], "Metal1", "Metal2")
            continue
        stack(x + 0.5, segment.high[1], x + 4.5, straps["midp"][1], "Metal1", "Metal3")
        if name == "XRSp2":
            stack(x + 2.0, segment.high[1], x + 3.0, straps["midp"][1], "Metal3", "Metal5")
            pins.setdefault(kind, []).append((x + 2.5, segment.high[1] + 0.01, 0.5, "Metal5"))
        else:
            pins.setdefault(kind, []).append((x + 2.5, segment.high[1] + 0.01, 0.8))
    for net, (x1, x2, riser) in {"midp": (-11.0, 11.0, -10.2), "midn": (-5.0, 5.0, -3.4)}.items():
        y1, y2 = straps[net]
        box("Metal2", x1, y1, x2, y2)
        stack(riser - 0.8, y1, riser + 0.8, y2, "Metal2", "Metal3")
        pins[net] = [(riser, y1 + 0.01, 0.8)]
    box("Metal2", -29.5, supply[0], 29.5, supply[1])
    return pins, straps, supply


def cml_row(y, names, nets, segments, caps):
    """Four CML devices; each neighbouring pair shares an RE3 segment, a Ce quarter and its own
    quarter of both tail sinks, so emitter current stays inside the pair's column."""
    row = hbt_row(10, -47.6, y, names)
    sink_y = y - 17.3
    gates = []
    tap(row[0].left, sink_y - 3.0, row[-1].right, sink_y - 2.0)
    for column in range(2):
        left, right = row[2 * column], row[2 * column + 1]
        top_net, bottom_net = nets[2 * column], nets[2 * column + 1]
        junction = (left.right + right.left) / 2
        Resistor(24, 1.06, junction - 12, y - 6.02, segments[column])

        # emitter straps, the right one crossing to the lower head
        box("Metal2", junction - 20, sink_y + 4.675, junction - 3, left.e[1] + 0.3)
        box("Metal2", junction + 3, sink_y + 4.675, junction + 20, right.e[1] + 0.3)
        stack(junction - 11.5, y - 4.83, junction - 3, y - 3.75, "Metal1", "Metal2")
        stack(junction + 3, y - 7.5, junction + 11.5, y - 6.15, "Metal1", "Metal2")

        # tail sink quarters
        for x, name in ((junction - 11.3, "XMt" + top_net[-1]), (junction + 3.08, "XMt" + bottom_net[-1])):
            sink = Sink(8.75, 9, x, sink_y, name)
            sink.to_tap(sink_y - 2.0)
            sink.to_ground(sink_y + 0.3, sink_y + 1.8, -GROUND_RAIL, GROUND_RAIL)
            stack(*sink.gate, "Metal1", "Metal4")
            gates.append(sink.gate)

        # ce quarter over the column
        place("cmim", caps[column], junction - 8.66, y - 14.32, w="17.32u", l="17.32u")
        stack(junction - 19.5, y - 10.5, junction - 10.2, y - 5.0, "Metal2", "TopMetal2")
        box("TopMetal2", junction - 19.5, y - 12.5, junction + 6, y - 5.0)
        cuts("TopVia2", junction - 6.5, y - 12, junction + 5.5, y + 1.5, 0.9, 1.96)
        box("TopMetal2", junction - 7, y - 12.5, junction + 6, y + 2)
        stack(junction + 4, y - 11, junction + 10, y - 8.5, "Metal2", "Metal5")

    # inner straps bridged, outer ones joined on metal4
    box("Metal2", row[1].middle, y - 12.6, row[2].middle, y - 11.0)
    for x in (row[0].middle, row[3].middle):
        stack(x - 2, y - 12.6, x + 2, y - 12.1, "Metal2", "Metal4")
    box("Metal4", row[0].middle - 2, y - 12.6, row[3].middle + 2, y - 12.1)
    return row, gates


def followers(y):
    """Emitter followers with their base resistors below and the shared collector resistor above."""
    pins = {}
    for side, x in (("p", -28.65), ("n", 12.0)):
        device = Hbt(10, x, y, f"XQef{side}")
        base = Resistor(24, 0.65, device.b[0] if side == "p" else device.b[2] - 24, y - 5.1, f"XRbs{side}")
        box("Metal1", device.b[0] + 0.5, base.high[1], device.b[2] - 0.5, device.b[3])
        tap = (base.low[2] - 12.5, base.low[2] - 0.5) if side == "p" else (base.low[0] + 0.5, base.low[0] + 12.5)
        box("Metal1", tap[0], base.low[1] - 0.55, tap[1], base.low[3])
        stack(tap[0], base.low[1] - 0.55, tap[1], base.low[3], "Metal1", "Metal3")
        pins[f"base{side}"] = (tap[0], base.low[1] - 0.55, tap[1], base.low[3])
        pins[f"head{side}"] = base.low
        collector = -14.5 if side == "p" else 11.5
        box("Metal1", collector, device.c[1], collector + 3, y + 4.8)
        pins[f"ef{side}"] = device
    box("Metal1", -14.5, y + 4.5, 14.5, y + 4.8)
    pins["supply"] = Resistor(18, 1.12, -9, y + 4.93, "XRefc").high
    return pins


def cascodes(y):
    """Output cascodes with the back-termination resistors above them."""
    devices = {}
    for side, x in (("p", -21.0), ("n", 8.05)):
        device = Hbt(8, x, y, f"XQcas{side}")
        out = f"out{side}"
        termination = Resistor(2, 7.4, device.middle - 1, device.top + 1.0, f"XRbt{side}")
        box("Metal1", device.middle - 1.0, device.c[1], device.middle + 1.0, termination.low[3])
        label("Metal1", out, device.middle, device.c[3] + 0.5)
        stack(device.middle - 0.98, termination.high[1], device.middle + 0.98, termination.high[3], "Metal1", "Metal2")
        devices[side] = (device, termination)
    left, right = devices["p"][0], devices["n"][0]
    box("Metal1", left.b[2] - 0.1, left.b[1], right.b[0] + 0.1, left.b[3])
    label("Metal1", "vcas2", 0, left.b[1] + 0.12)
    return devices


def side_sinks(side, comp, resistor, replica_y, follower_y):
    """Replica and follower sinks in a column at the outer edge, with their drain links."""
    sign = -1 if side == "p" else 1
    sinks = []
    for fingers, y, name in ((34, replica_y, f"XMc{side}"), (24, follower_y, f"XMef{side}")):
        width = 0.88 * fingers + 0.3
        x = -99.5 if side == "p" else 99.5 - width
        sink = Sink(10, fingers, x, y, name)
        tap(-106 if side == "p" else x, y - 3.0, x + width if side == "p" else 106, y - 2.0)
        sink.to_tap(y - 2.0)
        sink.to_ground(sink.source[1], sink.source[3],
                       *((-GROUND_RAIL, x + 1) if side == "p" else (x + width - 1, GROUND_RAIL)))
        stack(*sink.gate, "Metal1", "Metal4")
        sinks.append(sink)
    replica, follower = sinks

    # replica emitter plane to its sink
    # the arm runs on Metal2 above the steering collector tabs and rises between two steering
    # collector columns, so that the sink takes the plane at its centre
    x, y = comp
    arm = (replica.drain[3] - 2.2, replica.drain[3])
    box("Metal2", min(x - 1, replica.x1), arm[0], max(x + 1, replica.x2), arm[1])
    box("Metal2", x - 1, arm[0], x + 1, y + 1.0)
    stack(x - 1, y, x + 1, y + 1.0, "Metal2", "Metal3")

    # follower sink resistor to its sink
    low = resistor.low
    stack(low[0] + 0.5, low[1], low[2] - 0.5, low[3], "Metal1", "Metal3")
    inner = follower.x2 + 1.5 if side == "p" else follower.x1 - 1.5
    box("Metal2", min(inner, follower.x1) - 1, follower.drain[1], max(inner, follower.x2) + 1, follower.drain[3])
    box("Metal3", min(low[0], inner) - 1, low[1] - 0.1, max(low[2], inner) + 1, low[3] + 0.1)
    box("Metal3", inner - 1, low[1] - 0.1, inner + 1, follower.drain[3])
    stack(inner - 1, follower.drain[1], inner + 1, follower.drain[3], "Metal2", "Metal3")
    return sinks


def channel(pins, tracks):
    """Each net on its own Metal4 track, reached from every pin by a riser; a track is (level, half
    height, half height of its landings), a pin (x, y), (x, y, half width) or (x, y, half width,
    riser metal). Overlapping risers of one net share one landing, taller than the track so that
    it holds enough vias."""
    for net, (level, track_half, landing_half) in tracks.items():
        points = [tuple(point) + (0.25, "Metal3")[len(point) - 2:] for point in pins[net]]
        landings = {"Metal3": [], "Metal5": []}
        for x, y, half, metal in points:
            if metal != "Metal4":
                landings[drop(x, y, level, half, metal)].append([x - half, x + half])
        for metal, spans in landings.items():
            merged = []
            for span in sorted(spans):
                if merged and span[0] <= merged[-1][1] + 0.3:
                    merged[-1][1] = max(merged[-1][1], span[1])
                else:
                    merged.append(span)
            for x1, x2 in merged:
                lower, upper = ("Metal3", "Metal4") if metal == "Metal3" else ("Metal4", "Metal5")
                stack(x1, level - landing_half, x2, level + landing_half, lower, upper)
        box("Metal4", min(x - half for x, _, half, _ in points), level - track_half,
            max(x + half for x, _, half, _ in points), level + track_half)


def draw():
    pins = {}

    def gather(found):
        for net, points in found.items():
            pins.setdefault(net, []).extend(points)

    # gain cell
    pair, low_tracks, gates = gain_pair(0)
    channel_y = 34.5
    levels = {"vcas": (2.0, 0.3, 0.3), "stp": (3.8, 0.4, 0.75), "stn": (5.6, 0.4, 0.75), "vctrl": (7.4, 0.3, 0.3),
              "midp": (9.4, 0.3, 0.75), "midn": (11.6, 0.3, 0.75)}
    for side in "pn":
        found = steering(side, 18.5, channel_y, low_tracks["emp" if side == "p" else "emn"])
        gather(found)
        gather(compensation(side, 51.2, 43.5, found["vctrl"][0][0]))
    found, straps, supply = loads(48.0)
    gather(found)
    followers_at = 61.0
    found = followers(followers_at)

    # q7 collectors up to the end dummies
    for (x1, x2), y in pins["vcc"]:
        box("Metal1", x1, y, x2, supply[0])

    # replica collectors up to the far end of the base resistor head
    for side in "pn":
        line, head = pins[f"line{side}"], found[f"head{side}"]
        box("Metal1", line[0], 52.2, line[1], head[3])
        box("Metal1", min(line[0], head[0]), head[1], max(line[1], head[2]), head[3])

    # base resistor taps on the load straps
    for side, x1, x2 in (("p", -6.3, -3.3), ("n", 1.0, 4.0)):
        head = found[f"base{side}"]
        y1, y2 = straps[f"mid{side}"]
        box("Metal3", min(head[0], x1), head[1], max(head[2], x2), head[3])
        box("Metal3", x1, y1, x2, head[3])
        stack(x1, y1, x2, y2, "Metal2", "Metal3")
    channel(pins, {net: (channel_y + offset, half, landing) for net, (offset, half, landing) in levels.items()})


    # follower emitters and side sinks
    risers = {"efp": -49.5, "efn": 49.5, "casp": -51.5, "casn": 51.5}
    for side, sign in (("p", -1), ("n", 1)):
        device = found[f"ef{side}"]
        outer = device.e[0] if side == "p" else device.e[2]
        box("Metal2", outer, device.e[1], sign * 57.5, device.e[3])
        x = risers[f"ef{side}"]
        stack(x - 0.5, device.e[1], x + 0.5, device.e[3], "Metal2", "Metal3")
        resistor = Resistor(6, 3.2, -58 if side == "p" else 52, followers_at - 2.57, f"XRsf{side}")
        stack(resistor.high[0] + 0.5, resistor.high[1], resistor.high[2] - 0.5, resistor.high[3], "Metal1", "Metal2")
        box("Metal2", resistor.high[0] + 0.5, device.e[1], resistor.high[2] - 0.5, resistor.high[3])
        sinks = side_sinks(side, pins[f"comp{side}"][0], resistor, 28.0, 58.5)
        gates += [sink.gate for sink in sinks]

    # output pair rows and channels
    below = {net: [(x, followers_at + 0.77, 0.5)] if net.startswith("ef") else [] for net, x in risers.items()}
    rows = (("XQp1", "XQn1", "XQn2", "XQp2"), ("XQn3", "XQp3", "XQp4", "XQn4"))
    bands = []
    for number, (y, names) in enumerate(zip((90.0, 125.0), rows)):
        nets = ["emitp" if name.startswith("XQp") else "emitn" for name in names]
        segments = [f"XRe{2 * number + 1}", f"XRe{2 * number + 2}"]
        caps = [f"XCe{2 * number + 1}", f"XCe{2 * number + 2}"]
        row, row_gates = cml_row(y, names, nets, segments, caps)
        gates += row_gates
        row_pins = {net: list(points) for net, points in below.items()}
        for device, name, base_side in zip(row, names, ("left", "right", "left", "right")):
            positive = name.startswith("XQp")
            row_pins["casn" if positive else "casp"].append((collector_up(device, y + 6), y + 6, 1.0))
            row_pins["efp" if positive else "efn"].append((base_up(device, base_side, y + 6), y + 6, 0.5))
        tracks = {"efp": (y + 8.5, 0.5, 0.5), "casp": (y + 10.5, 0.5, 0.5), "casn": (y + 12.3, 0.5, 0.5),
                  "efn": (y + 14.1, 0.5, 0.5)}
        if number == 0:
            for net in ("casp", "casn"):
                row_pins[net].append((risers[net], tracks[net][0], 0.5))
        if number == 1:
            for side, (device, _) in cascodes(y + 20.0).items():
                stack(device.middle - 2, device.e[1], device.middle + 2, device.e[3], "Metal2", "Metal5")
                row_pins[f"cas{side}"].append((device.middle, device.e[1], 1.0, "Metal5"))
        channel(row_pins, tracks)
        below = {net: [(x, tracks[net][0], 0.5)] for net, x in risers.items()}
        bands.append(y)

    # emitter nets of the two rows
    lower, upper = bands
    stack(-3.25, lower - 11.7, -1.75, lower - 11.0, "Metal2", "Metal5")
    box("Metal5", -3.25, lower - 11.7, -1.75, upper - 12.1)
    stack(-3.25, upper - 12.6, -1.75, upper - 12.1, "Metal4", "Metal5")
    stack(1.75, lower - 12.6, 3.25, lower - 12.1, "Metal4", "Metal5")
    box("Metal5", 1.75, lower - 12.6, 3.25, upper - 11.0)
    stack(1.75, upper - 11.7, 3.25, upper - 11.0, "Metal2", "Metal5")

    # vbn
    for x1, y1, x2, y2 in gates:
        box("Metal4", -103 if x1 < 0 or y1 < 0 else x1, y1, x2 if x1 < 0 else 103, y2)
    for x in (-103, 101.5):
        box("Metal4", x, -38.5, x + 1.5, upper - 17.0)
    label("Metal4", "vbn", -102.25, 0)

    # gnd: taps on metal3 rails, sources on topmetal buses
    tap_rows = (-40.03, lower - 20.3, upper - 20.3)
    for y in tap_rows:
        box("Metal1", -106, y, 106, y + 1)
    for y in tap_rows + tuple(sink.y1 - 3.0 for sink in sinks):
        for x in (-106, 104):
            stack(x, y, x + 2, y + 1, "Metal1", "Metal3")
    for x in (-106, 104):
        box("Metal3", x, -40.03, x + 2, upper - 19.3)
    for x in (-GROUND_RAIL, GROUND_RAIL - 5):
        box("TopMetal2", x, -41.0, x + 5, upper - 14.0)
    buses = [(-36.73, -32.33), (lower - 17.0, lower - 15.5), (upper - 17.0, upper - 15.5)]
    for y1, y2 in buses + [(sink.source[1], sink.source[3]) for sink in sinks]:
        for x in (-GROUND_RAIL, GROUND_RAIL - 5):
            stack(x, min(y1, y2 - 2.4), x + 5, y2, "TopMetal1", "TopMetal2")
    label("Metal1", "gnd", -105, -39.5)

    # vcc on topmetal2
    strap = supply[0]
    box("TopMetal2", -2, strap + 0.3, 2, upper + 36.5)
    for x in (-27, 0, 27):
        stack(x - 2, strap + 0.3, x + 2, strap + 2.3, "Metal2", "TopMetal2")
    box("TopMetal2", -29.5, strap + 0.3, 29.5, strap + 2.3)
    head = found["supply"][1]
    stack(-2, head, 2, head + 2, "Metal1", "TopMetal2")
    for x in (-14.525, 14.525):
        stack(x - 1, upper + 32.61, x + 1, upper + 34.61, "Metal2", "TopMetal2")
    box("TopMetal2", -15.525, upper + 32.61, 15.525, upper + 36.5)
    label("Metal2", "vcc", 0, strap + 0.65)

    # ports
    ports = {"bufp": (-47, low_tracks["bufp"]), "bufn": (0, low_tracks["bufn"]),
             "vcas": (-40, channel_y + levels["vcas"][0]), "vctrl": (-40, channel_y + levels["vctrl"][0])}
    for net, (x, y) in ports.items():
        label("Metal4", net, x, y)
    return pins, gates


if __name__ == "__main__":
    start("faiga_core")
    draw()
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/faiga_core.gds")
