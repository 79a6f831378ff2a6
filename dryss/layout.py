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


def fold(source, target):
    """signoff's extraction with each group of parallel fingers as one device with m.

    Fingers of one model, W and L between the same nets are one BSIM4 device times m, once each net's junction area
    and perimeter are shared evenly among them, so the fold changes no figure and ngspice evaluates one device a group
    instead of up to 20. Other lines pass unchanged."""
    if not source.exists():
        raise LayoutError(f"no extracted netlist {source}: run signoff extract signoff/vco.toml vco")
    lines = source.read_text().replace("\n+", " ").splitlines()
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
    print(f"folded {fingers} transistor fingers into {len(groups)} devices: {target}")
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
