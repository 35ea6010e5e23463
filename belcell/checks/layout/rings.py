# Guard rings

import math
from fractions import Fraction

import klayout.db as db

from belcell.checks.layout.results import Result, plural
from belcell.checks.layout.tracing import LAYERS, resolve_layer


def holes_of(region):
    holes = db.Region()
    count = 0
    for polygon in region.each():
        for n in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(n))))
            count += 1
    return holes, count


def ring_on_net(cell, ring, region, fail):
    """Every piece of the ring must sit on the one net that carries its label."""
    net_name = ring["net"]
    owners = [net for net, labels in cell.nets if net_name in labels]
    if not owners:
        fail(f"carries no {net_name} label")
        return False
    tap = db.Region()
    for net in owners:
        tap += cell.l2n.shapes_of_net(net, cell.conductors["tap"], True)
    loose = region - tap
    if not loose.is_empty():
        centre = loose.bbox().center()
        fail(f"has {plural(loose.count(), 'piece')} off net {net_name}, first near "
             f"{cell.at(centre.x, centre.y)}")
        return False
    return True


def check_ring(cell, ring, results):
    name = cell.cell.name
    expression = resolve_layer(ring["layer"])
    label = ring["layer"] if ring["layer"] in LAYERS else f"'{expression}'"
    on_net = f" on net {ring['net']}" if "net" in ring else ""
    if "encloses" in ring:
        width, height = ring["encloses"]
        what = f"the {width:.2f} x {height:.2f} um opening"
    else:
        what = " and ".join(ring["protects"])

    def fail(text):
        results.append(Result("ring", name, ring["name"], False, text))

    def closed(text):
        results.append(Result("ring", name, ring["name"], True, f"{label} is a closed loop{on_net} {text}"))

    # Check the ring layer has a hole
    absent = cell.absent(expression)
    if absent:
        fail(f"is not a closed loop around {what} ({absent})")
        return
    region = cell.derived(expression)
    if region.is_empty():
        fail(f"is not a closed loop around {what} (ring layer {label} = {expression} is empty)")
        return
    holes, hole_count = holes_of(region)
    if hole_count == 0:
        fail(f"is not a closed loop around {what} ({label} has no hole)")
        return
    if "net" in ring and not ring_on_net(cell, ring, region, fail):
        return

    # Place the declared opening on the centre of the ring
    if "encloses" in ring:
        box = region.bbox()
        half_w, half_h = cell.to_dbu(width) / 2, cell.to_dbu(height) / 2
        centre_x, centre_y = Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)
        opening = db.Box(math.floor(centre_x - half_w), math.floor(centre_y - half_h),
                         math.ceil(centre_x + half_w), math.ceil(centre_y + half_h))
        if db.Region(opening).inside(holes).is_empty():
            fail(f"is not a closed loop around {what} (the opening is not inside a hole of {label})")
        else:
            closed(f"around {what}")
        return

    # Find every protected shape inside a hole
    counts = []
    outside = []
    for layer in ring["protects"]:
        absent = cell.absent(LAYERS[layer])
        if absent:
            fail(f"found no {layer} shape to protect ({absent})")
            return
        shapes = cell.derived(LAYERS[layer])
        total = shapes.count()
        if total == 0:
            fail(f"found no {layer} shape to protect ({LAYERS[layer]} is empty)")
            return
        missed = shapes.not_inside(holes).count()
        counts.append(f"{total} {layer}")
        if missed:
            outside.append(f"{missed} of {total} {layer} shapes outside every hole")
    if outside:
        fail(f"is not a closed loop around {what} ({'; '.join(outside)})")
    else:
        closed(f"around {', '.join(counts)} shapes in {plural(hole_count, 'hole')}")
