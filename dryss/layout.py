import argparse
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

RING_NODES = ["R1", "R2", "R3", "TAP"]
OTHER_NETS = ["CK", "PB", "NB", "VG", "VREF", "MID"]
GROUND = {"VSS", "VSUBS", "0"}
VALUE = re.compile(r"^(-?[\d.]+(?:e[-+]?\d+)?)([afpn]?)$", re.I)
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}

# GDS layer, colour and fill pattern of the picture, from the wells up to metal4.
PICTURE_LAYERS = [
    ((64, 20), 0xb0b0ff, 1), ((65, 20), 0x30b030, 3), ((65, 44), 0x70c070, 3), ((66, 20), 0xd02020, 3),
    ((67, 20), 0x9050d0, 5), ((68, 20), 0x2060ff, 9), ((69, 20), 0xe040e0, 9), ((70, 20), 0x20c0c0, 9),
    ((71, 20), 0xe0a000, 9), ((89, 44), 0xff6000, 5), ((67, 44), 0x202020, 0), ((68, 44), 0x202020, 0),
    ((69, 44), 0x202020, 0), ((70, 44), 0x202020, 0), ((68, 5), 0x000000, 1), ((69, 5), 0x000000, 1),
    ((70, 5), 0x000000, 1),
]


class LayoutError(Exception):
    pass


def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise LayoutError(f"unreadable capacitance {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_netlist(path):
    """Parasitic capacitors as (net, net, fF) and devices as (model, W, L) from Magic's ext2spice output."""
    if not path.exists():
        raise LayoutError(f"no extracted netlist {path}")
    capacitors, devices = [], []
    for line in path.read_text().replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Cc" and len(fields) >= 4:
            capacitors.append((fields[1], fields[2], femtofarads(fields[3])))
        elif fields[0][0] in "Xx":
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            model = next(field for field in reversed(fields) if "=" not in field)
            devices.append((model, sizes.get("w", ""), sizes.get("l", "")))
    if not capacitors or not devices:
        raise LayoutError(f"{path} holds no parasitic capacitors or no devices")
    return capacitors, devices


def per_net(capacitors):
    """Each net's parasitic capacitance to every other net, VSS and the substrate included, in fF."""
    to_net = defaultdict(lambda: defaultdict(float))
    for first, second, value in capacitors:
        to_net[first][second] += value
        to_net[second][first] += value
    return to_net


def plate_of(node, net):
    """True where the net is one of the node's bank plates (R1S0 to R1S3 for R1)."""
    return re.fullmatch(f"{node}S[0-3]", net, re.I) is not None


def report(path):
    capacitors, devices = read_netlist(path)
    to_net = per_net(capacitors)
    names = {net.upper(): net for net in to_net}
    print(f"vco, extracted layout ({path}): {len(devices)} devices, {len(capacitors)} parasitic capacitors")
    print("\n| device | count | W (um) | L (um) |\n|---|---|---|---|")
    for (model, width, length), number in sorted(Counter(devices).items()):
        # A fixed-width resistor carries its width in its name only.
        width = width or model.rsplit("_", 1)[-1].replace("p", ".")
        print(f"| {model.removeprefix('sky130_fd_pr__')} | {number} | {width} | {length} |")
    print("\n| net | to VSS and substrate (fF) | to its plates (fF) | to other nets (fF) | total (fF) | largest couplings (fF) |")
    print("|---|---|---|---|---|---|")
    for net in RING_NODES + OTHER_NETS:
        if net not in names:
            raise LayoutError(f"net {net} is not in the extracted netlist")
        couplings = to_net[names[net]]
        ground = sum(value for other, value in couplings.items() if other.upper() in GROUND)
        plates = sum(value for other, value in couplings.items() if plate_of(net, other))
        others = sorted(((value, other) for other, value in couplings.items()
                         if other.upper() not in GROUND and not plate_of(net, other)), reverse=True)
        rest = sum(value for value, _ in others)
        largest = ", ".join(f"{other} {value:.2f}" for value, other in others[:3])
        print(f"| {net} | {ground:.2f} | {plates:.2f} | {rest:.2f} | {ground + plates + rest:.2f} | {largest} |")
    return 0


def positional(fields):
    """A device card's nets and model, without its name and parameters."""
    return [field for field in fields[1:] if "=" not in field]


def join_segments(lines, ports):
    """Series segments of one poly resistor as one resistor of their summed length, and identical parallel resistors
    as one with m.

    A net joins two segments when it is no port and touches nothing but those two segments of one model, width and
    substrate net. The parasitic capacitance of such an inner net moves to the chain's two ends in proportion to its
    place along the chain. Each segment of the kit's poly resistor carries a voltage-dependent body that ngspice
    evaluates at every iteration, so the long filter and delay resistors, drawn in 8 to 14 segments, cost more than
    every transistor of the vco together."""
    cards = [line.split() for line in lines]
    uses = Counter(net for fields in cards if fields and fields[0][0] in "Xx" for net in positional(fields)[:-1])
    segments = {}
    for index, fields in enumerate(cards):
        if not fields or fields[0][0] not in "Xx":
            continue
        nets = positional(fields)
        if len(nets) != 4 or "__res_" not in nets[-1]:
            continue
        sizes = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        segments[index] = {"ends": nets[:2], "sub": nets[2], "kind": (nets[3], sizes.get("w"), nets[2]),
                           "length": float(sizes["l"]), "sizes": sizes}
    touching = defaultdict(list)
    for index, segment in segments.items():
        for net in segment["ends"]:
            touching[net].append(index)
    inner = {net for net, found in touching.items() if net not in ports and uses[net] == 2 and len(found) == 2
             and segments[found[0]]["kind"] == segments[found[1]]["kind"] and found[0] != found[1]}
    # CHAINS
    chains, seen = [], set()
    for index, segment in segments.items():
        if index in seen or all(net in inner for net in segment["ends"]):
            continue
        start = next(net for net in segment["ends"] if net not in inner)
        chain, net, current = [], start, index
        while True:
            seen.add(current)
            near, far = segments[current]["ends"]
            other = far if near == net else near
            chain.append((current, net, other))
            if other not in inner:
                break
            net = other
            current = next(found for found in touching[net] if found != current)
        chains.append(chain)
    if seen != set(segments):
        raise LayoutError("a ring of resistor segments has no end")
    # INNER NETS' CAPACITANCE
    place = {}
    for chain in chains:
        total = sum(segments[index]["length"] for index, _, _ in chain)
        start, end = chain[0][1], chain[-1][2]
        walked = 0.0
        for index, _, far in chain[:-1]:
            walked += segments[index]["length"]
            place[far] = (start, end, walked / total)
    moved = []
    for fields in cards:
        if fields and fields[0][0] in "Cc" and (fields[1] in place or fields[2] in place):
            value = float(fields[3])
            shares = [[(fields[1], 1.0)], [(fields[2], 1.0)]]
            for side in (0, 1):
                if fields[1 + side] in place:
                    start, end, share = place[fields[1 + side]]
                    shares[side] = [(start, 1 - share), (end, share)]
            for first, one in shares[0]:
                for second, two in shares[1]:
                    if first != second and one * two > 0:
                        moved.append(f"{fields[0]}_{first}_{second} {first} {second} {value * one * two:.6g}")
    # CARDS
    joined = {}
    for chain in chains:
        first = segments[chain[0][0]]
        length = sum(segments[index]["length"] for index, _, _ in chain)
        model, width, sub = first["kind"]
        ends = (chain[0][1], chain[-1][2])
        key = (frozenset(ends), sub, model, width, round(length, 4))
        joined.setdefault(key, {"name": cards[chain[0][0]][0], "ends": ends, "length": length, "count": 0})
        joined[key]["count"] += 1
    out, placed = [], set()
    first_of = {chain[0][0]: chain for chain in chains}
    for index, fields in enumerate(cards):
        if index in segments:
            if index not in first_of:
                continue
            chain = first_of[index]
            ends = (chain[0][1], chain[-1][2])
            model, width, sub = segments[index]["kind"]
            length = sum(segments[part]["length"] for part, _, _ in chain)
            key = (frozenset(ends), sub, model, width, round(length, 4))
            if key in placed:
                continue
            placed.add(key)
            group = joined[key]
            sizes = f" w={width}" if width else ""
            out.append(f"{group['name']} {ends[0]} {ends[1]} {sub} {model}{sizes} l={length:.8g} m={group['count']}")
        elif fields and fields[0][0] in "Cc" and (fields[1] in place or fields[2] in place):
            continue
        else:
            out.append(lines[index])
    ends_at = next(index for index, line in enumerate(out) if line.lower().startswith(".ends"))
    out[ends_at:ends_at] = moved
    return out, len(segments), len({key for key in placed})


def fold(source, target):
    """signoff's extraction with each group of parallel fingers as one device with m.

    Fingers of one model, W and L between the same nets are one BSIM4 device times m, once each net's junction area
    and perimeter are shared evenly among them, so the fold changes no figure and ngspice evaluates one device a group
    instead of up to 20. Other lines pass unchanged."""
    if not source.exists():
        raise LayoutError(f"no extracted netlist {source}: run signoff extract signoff/vco.toml vco")
    lines = source.read_text().replace("\n+", " ").splitlines()
    header = next((line.split() for line in lines if line.lower().startswith(".subckt")), None)
    if header is None:
        raise LayoutError(f"{source} holds no subcircuit")
    lines, pieces, resistors = join_segments(lines, set(header[2:]))
    groups, kept = {}, []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and "fet_" in line:
            drain, gate, source_net, bulk, model = fields[1:6]
            sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            key = (frozenset([drain, source_net]), gate, bulk, model, sizes["w"], sizes["l"])
            if key not in groups:
                groups[key] = {"name": fields[0], "drain": drain, "source": source_net, "fingers": []}
                kept.append(key)
            # Junction area and perimeter on the group's drain net and on its source net, whichever way the finger
            # lies.
            same = drain == groups[key]["drain"]
            on_drain = (sizes["ad"], sizes["pd"]) if same else (sizes["as"], sizes["ps"])
            on_source = (sizes["as"], sizes["ps"]) if same else (sizes["ad"], sizes["pd"])
            groups[key]["fingers"].append([float(value) for value in on_drain + on_source])
        else:
            kept.append(line)
    folded = []
    for item in kept:
        if isinstance(item, str):
            folded.append(item)
            continue
        _, gate, bulk, model, width, length = item
        group = groups[item]
        count = len(group["fingers"])
        area_d, perimeter_d, area_s, perimeter_s = (sum(finger[index] for finger in group["fingers"]) / count
                                                    for index in range(4))
        folded.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} ad={area_d:.8g} "
                      f"pd={perimeter_d:.8g} as={area_s:.8g} ps={perimeter_s:.8g} w={width} l={length} m={count}")
    target.write_text("* signoff's extraction of the vco with parallel fingers folded, written by python3 -m dryss.layout --fold\n"
                      + "\n".join(folded) + "\n")
    fingers = sum(len(group["fingers"]) for group in groups.values())
    print(f"folded {fingers} transistor fingers into {len(groups)} devices and {pieces} resistor segments into "
          f"{resistors} resistors: {target}")
    return 0


def render(gds, png):
    """A picture of the vco from its GDS, with KLayout's Python module."""
    import klayout.lay as lay

    if not gds.exists():
        raise LayoutError(f"no GDS {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.max_hier()
    for (layer, datatype), colour, pattern in PICTURE_LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.6")
    # Room on both sides for the pin names at the edges.
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    view.save_image(str(png), 900, round(900 * box.height() / box.width()))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dryss.layout")
    parser.add_argument("netlist", nargs="?", default="build/extracted/vco.spice",
                        help="the vco's extraction, from signoff extract signoff/vco.toml vco")
    parser.add_argument("--render", nargs=2, metavar=("GDS", "PNG"), help="draw the GDS into this picture instead")
    parser.add_argument("--fold", metavar="TARGET", help="write the netlist with parallel fingers folded here instead")
    options = parser.parse_args(arguments)
    try:
        if options.render:
            render(Path(options.render[0]), Path(options.render[1]))
            return 0
        if options.fold:
            return fold(Path(options.netlist), Path(options.fold))
        return report(Path(options.netlist))
    except LayoutError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
