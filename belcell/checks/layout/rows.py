# Dummies at the ends of a row

from belcell.checks.layout.groups import SITE_TOLERANCE_UM, fit_lattice, lines_of, size_problems
from belcell.checks.layout.results import Result, plural

ENDS = {"x": ("left", "right"), "y": ("bottom", "top")}


def find_row(cell, devices, roles):
    """Return the row's axis, its line and the numbers of the devices across it, or None and a reason."""
    tolerance = cell.to_dbu(SITE_TOLERANCE_UM)
    active = [n for n, role in enumerate(roles) if role == "active"]
    if not active:
        return None, None, "no active device to place a row on"
    across_y = lines_of([devices[n].y for n in active], tolerance)
    across_x = lines_of([devices[n].x for n in active], tolerance)
    if len(across_y) == 1:
        axis, line, low, high = "x", across_y[0], 1, 3
    elif len(across_x) == 1:
        axis, line, low, high = "y", across_x[0], 0, 2
    else:
        return None, None, (f"the actives lie in {len(across_y)} rows and {len(across_x)} columns, "
                            f"not in one row")
    return axis, line, [n for n, device in enumerate(devices) if device.box[low] <= line <= device.box[high]]


def row_dummies(cell, group, devices, roles, describe, results):
    """Hold the actives to one contiguous run at one pitch with dummy_ends dummies at each end."""
    name = cell.cell.name
    ends = group["dummy_ends"]
    tolerance = cell.to_dbu(SITE_TOLERANCE_UM)

    def fail(text):
        results.append(Result("dummies", name, group["name"], False, text))

    if not devices:
        fail(f"no {group['kind']} in the cell, so no row")
        return
    axis, line, numbers = find_row(cell, devices, roles)
    if axis is None:
        fail(numbers)
        return
    along = (lambda device: device.x) if axis == "x" else (lambda device: device.y)
    first_end, last_end = ENDS[axis]

    # Fit the row's pitch
    problems = []
    origin, pitch, index = fit_lattice([along(devices[n]) for n in numbers], tolerance)
    sites = {}
    for number, k in zip(numbers, index):
        if k is None:
            problems.append(f"{describe(number)} is off the row's pitch")
        else:
            sites.setdefault(k, []).append(number)
    if not sites:
        fail("; ".join(problems + ["no device sits on the row's pitch"]))
        return
    for k, placed in sorted(sites.items()):
        if len(placed) > 1:
            problems.append(f"{len(placed)} devices share the site of {describe(placed[0])}")

    # Find the sites left empty
    first, last = min(sites), max(sites)
    def site_at(k):
        position = origin + k * (pitch or 0)
        return cell.at(position, line) if axis == "x" else cell.at(line, position)

    empty = [site_at(k) for k in range(first, last + 1) if k not in sites]
    if empty:
        shown = ", ".join(empty[:4]) + (" and more" if len(empty) > 4 else "")
        problems.append(f"{plural(len(empty), 'site')} without a device at {shown}")

    # Hold the actives contiguous between the dummy ends
    def role(k):
        return roles[sites[k][0]] if k in sites else None

    active_sites = [k for k in sorted(sites) if role(k) == "active"]
    a_first, a_last = active_sites[0], active_sites[-1]
    for k in range(a_first, a_last + 1):
        if k in sites and role(k) != "active":
            problems.append(f"{describe(sites[k][0])} lies between the actives")
    counts = []
    for end, span in [(first_end, range(first, a_first)), (last_end, range(a_last + 1, last + 1))]:
        for k in span:
            if k in sites and role(k) != "dummy":
                problems.append(f"{describe(sites[k][0])} sits at the {end} end")
        count = sum(role(k) == "dummy" for k in span)
        counts.append(count)
        if count != ends:
            problems.append(f"{plural(count, 'dummy')} at the {end} end, {ends} declared")

    # Match every active and dummy to the unit
    problems.extend(size_problems(cell, devices, roles, numbers))

    # Sum up the row
    spacing = f" at {cell.um(pitch):.3f} um pitch" if pitch else ""
    summary = (f"row of {plural(len(sites), 'site')} along {axis}{spacing}: "
               f"{plural(counts[0], 'dummy')}, {plural(len(active_sites), 'active')}, {plural(counts[1], 'dummy')}")
    results.append(Result("dummies", name, group["name"], not problems, "; ".join(problems + [summary])))
