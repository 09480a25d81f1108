import argparse
import sys

try:
    import klayout.db as db
except ImportError:
    db = None

# SKY130 GDS LAYERS
TAP = (65, 44)
PSDM = (94, 20)
DEVICE_LAYERS = {
    "diff": (65, 20),
    "tap": TAP,
    "poly": (66, 20),
    "nwell": (64, 20),
    "capm": (89, 44),
    "capm2": (97, 44),
}
STACK = [
    ("licon", (66, 44)),
    ("li", (67, 20)),
    ("mcon", (67, 44)),
    ("met1", (68, 20)),
    ("via", (68, 44)),
    ("met2", (69, 20)),
    ("via2", (69, 44)),
    ("met3", (70, 20)),
    ("via3", (70, 44)),
    ("met4", (71, 20)),
    ("via4", (71, 44)),
    ("met5", (72, 20)),
]
PLATES = {"met3": ("capm", (89, 44)), "met4": ("capm2", (97, 44))}
LABELS = {name: [(layer, 5), (layer, 16)] for name, (layer, _) in STACK if name == "li" or name.startswith("met")}


class CannotRun(Exception):
    pass


def parse_arguments():
    parser = argparse.ArgumentParser(
        description="Check that a closed ring of substrate taps on the supply net surrounds the ring oscillator.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--top", default="ph_ring", help="top cell (default ph_ring)")
    parser.add_argument("--ring", default="ph_ring_osc",
                        help="subcell that the guard ring surrounds (default ph_ring_osc)")
    parser.add_argument("--net", default="vss", help="label of the supply net in the top cell (default vss)")
    return parser.parse_args()


# SHAPES

def microns(layout, box):
    dbu = layout.dbu
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def shapes(layout, cell, layer, excluded=None):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    iterator = db.RecursiveShapeIterator(layout, cell, index)
    if excluded is not None:
        iterator.unselect_cells([excluded.cell_index()])
    return db.Region(iterator)


def substrate_taps(layout, cell):
    return (shapes(layout, cell, TAP) & shapes(layout, cell, PSDM)).merged()


def placements(layout, cell, target, transformation=None):
    if transformation is None:
        transformation = db.ICplxTrans()
    if cell.cell_index() == target.cell_index():
        yield transformation
        return
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for member in instance.cell_inst.each_cplx_trans():
            yield from placements(layout, child, target, transformation * member)


def hole_region(polygon, index):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def inner_point(region):
    # Probe the middle of the largest trapezoid, because the middle of a ring's box lies in its hole.
    pieces = sorted(region.decompose_trapezoids_to_region().each(), key=lambda piece: piece.area(), reverse=True)
    points = list(pieces[0].each_point_hull())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def narrowest_strip(region):
    return min(min(piece.bbox().width(), piece.bbox().height())
               for piece in region.decompose_trapezoids_to_region().each())


def tally(devices):
    return ", ".join(f"{region.count()} {name}" for name, region in devices.items() if not region.is_empty())


def count(devices):
    return sum(region.count() for region in devices.values())


def extent(devices):
    box = db.Box()
    for region in devices.values():
        box += region.bbox()
    return box


# ENCLOSURE

def without_ring(devices, ring):
    found = dict(devices)
    found["tap"] = (devices["tap"] - ring).merged()
    return found


def find_annulus(taps, devices):
    # Of the holes that hold some of the devices, take the one that misses the fewest, then the smallest.
    best = None
    for polygon in taps.each():
        ring = db.Region(polygon)
        enclosed = without_ring(devices, ring)
        total = count(enclosed)
        for index in range(polygon.holes()):
            hole = hole_region(polygon, index)
            outside = {name: region.not_inside(hole) for name, region in enclosed.items()}
            missed = count(outside)
            rank = (missed, hole.area())
            if missed < total and (best is None or rank < best["rank"]):
                best = dict(polygon=polygon, hole=hole, devices=enclosed, outside=outside, rank=rank)
    return best


def find_gap(ring_taps, core):
    candidates = ring_taps.not_inside(db.Region(core))
    if candidates.is_empty():
        return None
    outer = candidates.bbox()
    if not core.inside(outer):
        return None
    edge = db.Region(outer) - db.Region(outer.enlarged(-1, -1))
    pieces = candidates.interacting(edge)

    # The frame is as wide as the ring's narrowest strip, so that it lies on the ring wherever the tap is drawn.
    width = narrowest_strip(pieces)
    frame = db.Region(outer) - db.Region(outer.enlarged(-width, -width))
    return pieces, (frame - pieces).merged()


# CONNECTIVITY
# LayoutToNetlist traces the ring from its taps up the metal stack and names the top cell's nets by their labels.
# As in the PDK's LVS deck, a MiM top plate is a conductor of its own: the via above it lands on the plate, and
# the metal under it is left out, so that a cap does not join its two nets.

def connectivity(layout, top):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    extractor.threads = 1
    tap = extractor.make_layer(layout.layer(*TAP), "tap")
    psdm = extractor.make_layer(layout.layer(*PSDM), "psdm")
    probe = tap & psdm
    extractor.register(probe, "ptap")
    extractor.connect(probe)
    below = [probe]
    for name, layer in STACK:
        conductor = extractor.make_layer(layout.layer(*layer), name)
        plate = None
        if name in PLATES:
            plate_name, plate_layer = PLATES[name]
            plate = extractor.make_layer(layout.layer(*plate_layer), plate_name)
            conductor = conductor - plate
            extractor.register(conductor, f"{name}_beside_{plate_name}")
            extractor.connect(plate)
        extractor.connect(conductor)
        for lower in below:
            extractor.connect(lower, conductor)
        for text_layer in LABELS.get(name, []):
            texts = extractor.make_text_layer(layout.layer(*text_layer), f"{name}_{text_layer[1]}")
            extractor.connect(conductor, texts)
        below = [conductor] if plate is None else [conductor, plate]
    extractor.extract_netlist()
    return extractor, probe


def net_of(layout, top, region, cache):
    if "extractor" not in cache:
        cache["extractor"] = connectivity(layout, top)
    extractor, probe = cache["extractor"]
    net = extractor.probe_net(probe, inner_point(region))
    if net is None:
        return None, "no net"
    circuit = net.circuit().name
    if circuit != top.name:
        return None, f"net {net.expanded_name()} of {circuit}, not joined to {top.name}"
    if not net.name:
        return None, f"unlabelled net {net.expanded_name()} of {top.name}"
    return net.name, net.name


def has_label(layout, top, name):
    for layers in LABELS.values():
        for layer in layers:
            index = layout.find_layer(*layer)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text_string == name:
                    return True
    return False


# CHECK

def check_placement(layout, top, ring_cell, transformation, taps, supply, cache):
    faults = []
    devices = {}
    for name, layer in DEVICE_LAYERS.items():
        devices[name] = shapes(layout, ring_cell, layer).transformed(transformation).merged()
    core = extent({name: region for name, region in devices.items() if name != "tap"})
    if core.empty():
        raise CannotRun(f"no devices found in {ring_cell.name}")

    origin = transformation.disp
    print(f"cell: {ring_cell.name} in {top.name} at ({origin.x * layout.dbu:.3f}, {origin.y * layout.dbu:.3f}) um")

    # RING AROUND THE DEVICES
    annulus = find_annulus(taps, devices)
    if annulus is not None:
        polygon = annulus["polygon"]
        ring = db.Region(polygon)
        hole = annulus["hole"].bbox()
        outer = polygon.bbox()
        width = min(hole.left - outer.left, outer.right - hole.right, hole.bottom - outer.bottom, outer.top - hole.top)
        total = count(annulus["devices"])
        missed = count(annulus["outside"])
        print(f"devices: {tally(annulus['devices'])}, core {microns(layout, core)}")
        print(f"ring: {microns(layout, outer)}")
        print(f"tap width: {width * layout.dbu:.3f} um")
        print(f"holes: {polygon.holes()}")
        print(f"enclosed: {total - missed} of {total} device shapes")
        if missed:
            faults.append(f"guard ring: device outside, {missed} device shape(s) of {ring_cell.name} "
                          f"outside the ring, at {microns(layout, extent(annulus['outside']))}")

        # Every other device is kept out of the hole, so that a wider ring cannot stand in for the ring's own.
        foreign = without_ring(cache["others"], ring)
        foreign = {name: region.interacting(annulus["hole"]) for name, region in foreign.items()}
        if count(foreign):
            faults.append(f"guard ring: not its own, {count(foreign)} device shape(s) of other cells inside the "
                          f"ring, at {microns(layout, extent(foreign))}")
    else:
        ring_taps = substrate_taps(layout, ring_cell).transformed(transformation)
        found = find_gap(ring_taps, core)
        ring = None if found is None else found[0]
        print(f"devices: {tally(without_ring(devices, ring or db.Region()))}, core {microns(layout, core)}")
        if ring is None:
            print("ring: none")
            faults.append(f"guard ring: missing, no closed ring of substrate taps surrounds {ring_cell.name}")
        else:
            print(f"ring: {microns(layout, ring.bbox())}")
            print(f"tap width: {narrowest_strip(ring) * layout.dbu:.3f} um")
            print("holes: 0")
            places = "; ".join(microns(layout, gap.bbox()) for gap in found[1].each()) or "an unknown place"
            faults.append(f"guard ring: open, gap in the tap of the ring around {ring_cell.name} at {places}")

    # RING ON THE SUPPLY
    if ring is not None:
        nets = [net_of(layout, top, db.Region(piece), cache) for piece in ring.merged().each()]
        descriptions = sorted({description for _, description in nets})
        print(f"net: {'; '.join(descriptions)}")
        if any(net != supply for net, _ in nets):
            faults.append(f"guard ring: not on {supply}, the ring is on {'; '.join(descriptions)}")
    return faults


def other_devices(layout, top, ring_cell):
    return {name: shapes(layout, top, layer, ring_cell).merged() for name, layer in DEVICE_LAYERS.items()}


def main():
    arguments = parse_arguments()
    if db is None:
        raise CannotRun(f"the klayout module is missing from {sys.executable}")

    layout = db.Layout()
    try:
        layout.read(arguments.gds)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {arguments.gds}: {error}") from None

    top = layout.cell(arguments.top)
    if top is None:
        raise CannotRun(f"no cell {arguments.top} in {arguments.gds}")
    ring_cell = layout.cell(arguments.ring)
    if ring_cell is None:
        raise CannotRun(f"no cell {arguments.ring} in {arguments.gds}")
    found = list(placements(layout, top, ring_cell))
    if not found:
        raise CannotRun(f"{arguments.ring} is not placed in {arguments.top}")
    if not has_label(layout, top, arguments.net):
        raise CannotRun(f"no {arguments.net} label in {arguments.top}")

    taps = substrate_taps(layout, top)
    cache = {"others": other_devices(layout, top, ring_cell)}
    faults = []
    for transformation in found:
        faults += check_placement(layout, top, ring_cell, transformation, taps, arguments.net, cache)

    if faults:
        for fault in faults:
            print(fault, file=sys.stderr)
        return 1
    print(f"guard ring: closed, on {arguments.net}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CannotRun as error:
        print(f"guard ring: cannot run, {error}", file=sys.stderr)
        sys.exit(2)
