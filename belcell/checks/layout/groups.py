# Matched groups and their dummies

import math
from fractions import Fraction

from belcell.checks.layout.results import Result, plural
from belcell.checks.layout.tracing import DEVICE_KINDS, LAYERS

CENTROID_LIMIT_UM = Fraction("0.010")
SITE_TOLERANCE_UM = Fraction("0.005")


def format_distance(distance_um, passed):
    text = f"{distance_um:.3f}"
    if not passed and float(text) <= CENTROID_LIMIT_UM:
        text = f"{distance_um:.6f}"
    return text


def centre_of(devices):
    """Area-weighted centroid of devices."""
    area = sum(device.area for device in devices)
    return (sum(device.x * device.area for device in devices) / area,
            sum(device.y * device.area for device in devices) / area)


def hold_centres(cell, centres):
    """Hold the largest distance between named centres to the limit; return (within, text)."""
    worst = None
    for i, (name_a, _, xa, ya) in enumerate(centres):
        for name_b, _, xb, yb in centres[i + 1:]:
            squared = (xa - xb) ** 2 + (ya - yb) ** 2
            if worst is None or squared > worst[0]:
                worst = (squared, name_a, name_b)
    limit = cell.to_dbu(CENTROID_LIMIT_UM)
    within = worst[0] <= limit ** 2
    distance = format_distance(math.sqrt(worst[0]) * float(cell.dbu), within)
    if len(centres) == 2:
        text = f"distance {distance} um"
    else:
        text = f"largest distance {distance} um ({worst[1]} to {worst[2]})"
    if not within:
        text += f" exceeds {float(CENTROID_LIMIT_UM):.3f} um"
    return within, text


def check_group(cell, group, results):
    name = cell.cell.name
    kind = DEVICE_KINDS[group["kind"]]
    absent = cell.absent(LAYERS[kind.layer])
    if absent:
        results.append(Result("group", name, group["name"], False,
                              f"{absent}, so no {group['kind']} can be found"))
        if "dummy_net" in group:
            results.append(Result("dummies", name, group["name"], False,
                                  f"not checked, because {absent}"))
        return

    # Find the devices of every net
    devices = cell.devices(kind)
    problems = []
    found = []
    for net in group["nets"]:
        own = [device for device in devices if net in device.nets]
        shorted = set().union(*(device.nets for device in own)) - {net} if own else set()
        if net not in cell.labels():
            if net in cell.floating:
                conductor, datatype = cell.floating[net]
                problems.append(f"label {net} on {conductor} datatype {datatype} touches no conductor")
            else:
                problems.append(f"net {net} has no label")
            continue
        if not own:
            problems.append(f"net {net} reaches no {group['kind']}")
            continue
        if shorted:
            problems.append(f"net {net} is shorted to {', '.join(sorted(shorted))}")
        found.append((net, own))

    # Compare every pair of centroids
    centres = []
    for net, own in found:
        centres.append((net, len(own), *centre_of(own)))
    parts = [f"{net} ({plural(count, 'unit')}) at {cell.at(x, y)}" for net, count, x, y in centres]

    # Hold the largest distance to the limit
    passed = not problems
    if len(centres) >= 2 and len(centres) == len(group["nets"]):
        within, text = hold_centres(cell, centres)
        passed = passed and within
        parts.append(text)
    results.append(Result("group", name, group["name"], passed, ", ".join(problems + parts)))

    if "dummy_net" in group:
        check_dummies(cell, group, devices, results)


def lines_of(values, tolerance):
    """Merge coordinates closer than the tolerance into lines; return the line centres."""
    lines = []
    for value in sorted(values):
        if lines and value - lines[-1][0] <= tolerance:
            lines[-1].append(value)
        else:
            lines.append([value])
    return [sum(line) / len(line) for line in lines]


def fit_lattice(values, tolerance):
    """Return origin, pitch and each value's site index (None off the lattice)."""
    lines = lines_of(values, tolerance)
    if len(lines) == 1:
        return lines[0], None, [0 if abs(v - lines[0]) <= tolerance else None for v in values]

    def indices(origin, pitch, points):
        found = []
        for value in points:
            k = round((value - origin) / pitch)
            found.append(k if abs(value - origin - k * pitch) <= tolerance else None)
        return found

    # Take the median step as pitch and the best-supported line as origin
    steps = sorted(b - a for a, b in zip(lines, lines[1:]))
    pitch = steps[len(steps) // 2]
    origin = max(lines, key=lambda o: sum(k is not None for k in indices(o, pitch, lines)))

    # Refine the pitch over the whole span, so a long row does not accumulate error
    on = [(k, line) for k, line in zip(indices(origin, pitch, lines), lines) if k is not None]
    (k_first, first), (k_last, last) = min(on), max(on)
    if k_last > k_first:
        pitch = (last - first) / (k_last - k_first)
        origin = first - k_first * pitch
    return origin, pitch, indices(origin, pitch, values)


def size_problems(cell, devices, roles, numbers):
    """Match every active and dummy among numbers to the unit size most actives share."""
    tolerance = cell.to_dbu(SITE_TOLERANCE_UM)

    def same_size(a, b):
        return (abs(a.width - b.width) <= tolerance and abs(a.height - b.height) <= tolerance
                and abs(a.area - b.area) <= tolerance * (a.width + a.height))

    def size(device):
        return f"{cell.um(device.width):.3f} x {cell.um(device.height):.3f} um"

    active = [n for n in numbers if roles[n] == "active"]
    if not active:
        return []
    unit = max((devices[n] for n in active), key=lambda u: sum(same_size(u, devices[n]) for n in active))
    return [f"{roles[n]} at {cell.at(devices[n].x, devices[n].y)} is {size(devices[n])}, "
            f"the active unit is {size(unit)}"
            for n in numbers if roles[n] is not None and not same_size(unit, devices[n])]


def check_dummies(cell, group, devices, results):
    name = cell.cell.name
    columns, rows = group["active_block"]
    rings = group["dummy_rings"]
    dummy = group["dummy_net"]
    nets = set(group["nets"])
    expected_sites = (columns + 2 * rings) * (rows + 2 * rings) - columns * rows

    def at(device):
        return cell.at(device.x, device.y)

    if not devices:
        results.append(Result("dummies", name, group["name"], False,
                              f"no {group['kind']} in the cell, 0 of {expected_sites} sites hold dummies"))
        return

    # Sort devices into actives and dummies
    problems = []
    roles = []
    strays = {}
    shorted = {}
    for device in devices:
        if device.nets & nets:
            roles.append("active")
        elif dummy in device.nets:
            roles.append("dummy")
            if len(device.nets) > 1:
                shorted.setdefault(device.nets - {dummy}, []).append(device)
        else:
            roles.append(None)
            strays.setdefault(device.nets, []).append(device)
    for labels, found in shorted.items():
        problems.append(f"{plural(len(found), 'dummy')} on {dummy} shorted to {', '.join(sorted(labels))}, "
                        f"first at {at(found[0])}")
    for labels, found in strays.items():
        where = f"net {', '.join(sorted(labels))}" if labels else "an unlabelled net"
        problems.append(f"{plural(len(found), group['kind'])} on {where}, first at {at(found[0])}, "
                        f"{'is' if len(found) == 1 else 'are'} neither active nor dummy")
    grid_dummies(cell, group, devices, roles, problems, results)


def grid_dummies(cell, group, devices, roles, problems, results):
    """Hold actives and dummies to a centred block inside whole rings of sites."""
    name = cell.cell.name
    columns, rows = group["active_block"]
    rings = group["dummy_rings"]
    tolerance = cell.to_dbu(SITE_TOLERANCE_UM)
    expected_sites = (columns + 2 * rings) * (rows + 2 * rings) - columns * rows

    def at(device):
        return cell.at(device.x, device.y)

    if not devices:
        results.append(Result("dummies", name, group["name"], False,
                              "; ".join(problems + [f"no {group['kind']} in the cell, "
                                                    f"0 of {expected_sites} sites hold dummies"])))
        return

    # Fit the grid of sites
    x_origin, x_pitch, x_index = fit_lattice([d.x for d in devices], tolerance)
    y_origin, y_pitch, y_index = fit_lattice([d.y for d in devices], tolerance)
    sites = {}
    for number, (i, j) in enumerate(zip(x_index, y_index)):
        if i is None or j is None:
            problems.append(f"{roles[number] or 'device'} at {at(devices[number])} is off the grid")
            continue
        sites.setdefault((i, j), []).append(number)
    if not sites:
        results.append(Result("dummies", name, group["name"], False,
                              "; ".join(problems + ["no device sits on a grid"])))
        return
    i_first = min(i for i, _ in sites)
    j_first = min(j for _, j in sites)
    sites = {(i - i_first, j - j_first): placed for (i, j), placed in sites.items()}
    grid_x = max(i for i, _ in sites) + 1
    grid_y = max(j for _, j in sites) + 1

    def site_at(i, j):
        return cell.at(x_origin + (i + i_first) * (x_pitch or 0),
                       y_origin + (j + j_first) * (y_pitch or 0))

    for (i, j), placed in sorted(sites.items()):
        if len(placed) > 1:
            problems.append(f"{len(placed)} devices share the site at {site_at(i, j)}")

    # Count the rings around the block
    found_rings = None
    if (grid_x - columns) == (grid_y - rows) and (grid_x - columns) % 2 == 0 and grid_x >= columns:
        found_rings = (grid_x - columns) // 2
    if found_rings is None:
        problems.append(f"the {grid_x} x {grid_y} grid is not a {columns} x {rows} block "
                        f"with whole rings around it")
    elif found_rings != rings:
        problems.append(f"{plural(found_rings, 'ring')} found around the {columns} x {rows} block, "
                        f"{rings} declared")

    # Check the centred active block
    margin_x, margin_y = (grid_x - columns) // 2, (grid_y - rows) // 2
    block = {(i, j) for i in range(margin_x, margin_x + columns)
             for j in range(margin_y, margin_y + rows)}
    active = [n for n, role in enumerate(roles) if role == "active"]
    active_sites = {site for site, placed in sites.items() for n in placed if roles[n] == "active"}
    if len(active) != columns * rows:
        problems.append(f"{plural(len(active), 'active device')} found, the {columns} x {rows} block "
                        f"needs {columns * rows}")
    elif active_sites != block:
        problems.append(f"the active devices do not fill the centred {columns} x {rows} block")

    # Count the dummies around the block
    filled = 0
    empty = []
    undummied = []
    for j in range(grid_y):
        for i in range(grid_x):
            if (i, j) in block:
                continue
            placed = sites.get((i, j), [])
            if any(roles[n] == "dummy" for n in placed):
                filled += 1
            elif not placed:
                empty.append(site_at(i, j))
            elif all(roles[n] is None for n in placed):
                undummied.append(site_at(i, j))
    if empty:
        shown = ", ".join(empty[:4]) + (" and more" if len(empty) > 4 else "")
        problems.append(f"{plural(len(empty), 'site')} without a device at {shown}")
    if undummied:
        shown = ", ".join(undummied[:4]) + (" and more" if len(undummied) > 4 else "")
        problems.append(f"{plural(len(undummied), 'site')} around the block without a dummy at {shown}")

    problems.extend(size_problems(cell, devices, roles, range(len(devices))))

    # Sum up the grid
    grid_sites = grid_x * grid_y - len(block)
    summary = f"{filled} of {grid_sites} sites hold dummies"
    if grid_sites != expected_sites:
        summary += f", {expected_sites} declared"
    if found_rings is not None:
        pitch = ""
        if x_pitch and y_pitch:
            pitch = f" at {cell.um(x_pitch):.3f} x {cell.um(y_pitch):.3f} um pitch"
        summary = f"{plural(found_rings, 'ring')} on a {grid_x} x {grid_y} grid{pitch}, " + summary
    results.append(Result("dummies", name, group["name"], not problems,
                          "; ".join(problems + [summary])))
