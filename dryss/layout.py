import argparse
import math
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

NETS = ["OUT", "IN", "PS", "NS", "S0", "S1", "S2", "S3"]
PLATES = ["S0", "S1", "S2", "S3"]
GROUND = {"VSS", "VSUBS"}
MARGIN = 1.5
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


def read_drc(path):
    if not path.exists():
        raise LayoutError(f"no DRC report {path}")
    lines = path.read_text().splitlines()
    count = next((int(line.split()[1]) for line in lines if line.startswith("count ")), None)
    if count is None:
        raise LayoutError(f"{path} holds no DRC count")
    return lines, count


def report(folder):
    capacitors, devices = read_netlist(folder / "vco_stage.spice")
    drc_lines, count = read_drc(folder / "drc.txt")
    to_net = per_net(capacitors)
    print(f"vco_stage, extracted layout of one ring stage, {drc_lines[0].removeprefix('stage ')}")
    print(f"Magic DRC errors: {count}")
    for line in drc_lines[2:]:
        print(f"  {line}")
    print("\n| device | count | W (um) | L (um) |\n|---|---|---|---|")
    for (model, width, length), number in sorted(Counter(devices).items()):
        # A fixed-width resistor carries its width in its name only.
        width = width or model.rsplit("_", 1)[-1].replace("p", ".")
        print(f"| {model.removeprefix('sky130_fd_pr__')} | {number} | {width} | {length} |")
    print("\n| net | to VSS and substrate (fF) | to other nets (fF) | total (fF) | largest couplings (fF) |")
    print("|---|---|---|---|---|")
    for net in NETS:
        if net not in to_net:
            raise LayoutError(f"net {net} is not in the extracted netlist")
        ground = sum(value for other, value in to_net[net].items() if other in GROUND)
        others = sorted(((value, other) for other, value in to_net[net].items() if other not in GROUND), reverse=True)
        total = ground + sum(value for value, _ in others)
        largest = ", ".join(f"{other} {value:.2f}" for value, other in others[:3])
        print(f"| {net} | {ground:.2f} | {total - ground:.2f} | {total:.2f} | {largest} |")
    plates = {plate: to_net["OUT"].get(plate, 0.0) for plate in PLATES}
    ground = sum(value for other, value in to_net["OUT"].items() if other in GROUND)
    rest = sum(to_net["OUT"].values()) - ground - sum(plates.values())
    print("\nOUT to other nets: " + ", ".join(f"{plate} {value:.2f}" for plate, value in plates.items())
          + f", everything else {rest:.2f} fF")
    # A ring node is one stage's OUT and the next stage's IN. Its load splits into the part that loads it at every
    # code and the couplings to the plates, which load it through each plate's switch.
    node = sum(value for net in ("OUT", "IN") for other, value in to_net[net].items() if other not in PLATES)
    print(f"stand-in (a) a ring node to VSS and the other nets, OUT + IN without the plates: {node:.2f} fF, "
          f"x {MARGIN} = {node * MARGIN:.2f} fF, rounded up {math.ceil(node * MARGIN)} fF")
    print(f"stand-in (b) a ring node to each plate, OUT's coupling x {MARGIN} (rounded up): " + ", ".join(
        f"{plate} {value * MARGIN:.2f} ({math.ceil(value * MARGIN * 10) / 10:.1f})" for plate, value in plates.items())
        + " fF")
    return 1 if count else 0


def render(gds, png):
    """A picture of the stage from its GDS, with KLayout's Python module."""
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
    view.zoom_box(view.active_cellview().cell.dbbox().enlarged(2.0, 0.5))
    view.save_image(str(png), 440, 800)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dryss.layout")
    parser.add_argument("folder", nargs="?", default="build/layout", help="where layout/vco.tcl wrote the stage")
    parser.add_argument("--render", metavar="PNG", help="draw the stage's GDS into this picture instead")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)
    try:
        if options.render:
            render(folder / "vco_stage.gds", Path(options.render))
            return 0
        return report(folder)
    except LayoutError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
