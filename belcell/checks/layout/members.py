# Matched groups of members on chosen terminals

from belcell.checks.layout.configuration import is_pattern, pattern_matches
from belcell.checks.layout.groups import centre_of, grid_dummies, hold_centres
from belcell.checks.layout.results import Result, plural
from belcell.checks.layout.rows import find_row, row_dummies
from belcell.checks.layout.tracing import DEVICE_KINDS, LAYERS

DUMMY = "dummy"


def is_dummy(group, device):
    """A dummy has every net of every terminal labelled with the dummy net alone."""
    if "dummy_net" not in group:
        return False
    nets = [labels for found in device.terminals.values() for labels in found]
    return (all(found for found in device.terminals.values())
            and all(labels == {group["dummy_net"]} for labels in nets))


def fitting_members(group, device):
    """Name every member whose nets, with the shared ones, hold all nets of the chosen terminals."""
    nets = [labels for name in group["terminals"] for labels in device.terminals[name]]
    if not nets or any(not labels for labels in nets):
        return []
    found = set().union(*nets)
    shared = set(group.get("shared", []))
    fits = []
    for member, entries in group["members"].items():
        inside = all(label in shared or any(pattern_matches(entry, label) for entry in entries)
                     for label in found)
        covered = all(any(pattern_matches(entry, label) for label in found) for entry in entries)
        if inside and covered:
            fits.append(member)
    return fits


def role_of(group, device):
    if is_dummy(group, device):
        return DUMMY
    fits = fitting_members(group, device)
    return fits[0] if len(fits) == 1 else None


def describe_nets(device):
    nets = [labels for found in device.terminals.values() for labels in found]
    names = sorted(set().union(*nets)) if nets else []
    text = f"nets {', '.join(names)}" if len(names) > 1 else f"net {names[0]}" if names else ""
    if any(not labels for labels in nets) or not nets:
        text = f"{text} and an unlabelled net" if text else "an unlabelled net"
    return text


def label_problems(cell, group):
    """Every net name, pattern, shared net and dummy net of the group must be a label of the cell."""
    labels = cell.labels()
    problems = []
    names = [(entry, member) for member, entries in group["members"].items() for entry in entries]
    names += [(net, None) for net in group.get("shared", [])]
    if "dummy_net" in group:
        names.append((group["dummy_net"], None))
    for entry, member in dict.fromkeys(names):
        if is_pattern(entry):
            if not any(pattern_matches(entry, label) for label in labels):
                problems.append(f"pattern {entry} of member {member} matches no label")
        elif entry not in labels:
            if entry in cell.floating:
                conductor, datatype = cell.floating[entry]
                problems.append(f"label {entry} on {conductor} datatype {datatype} touches no conductor")
            else:
                problems.append(f"net {entry} has no label")
    return problems


def check_members(cell, group, siblings, report_strays, results):
    """Check one group of members; siblings are the cell's other member groups of the same kind."""
    name = cell.cell.name
    kind_name = group["kind"]
    kind = DEVICE_KINDS[kind_name]
    has_dummies = "dummy_net" in group

    def at(device):
        return cell.at(device.x, device.y)

    absent = cell.absent(LAYERS[kind.layer])
    if absent:
        results.append(Result("group", name, group["name"], False,
                              f"{absent}, so no {kind_name} can be found"))
        if has_dummies:
            results.append(Result("dummies", name, group["name"], False, f"not checked, because {absent}"))
        return

    # Sort the devices into members, dummies and the rest
    devices = cell.units(kind)
    problems = label_problems(cell, group)
    roles = []
    claimed = set()
    for number, device in enumerate(devices):
        roles.append(role_of(group, device))
        fits = [] if roles[-1] == DUMMY else fitting_members(group, device)
        if len(fits) > 1:
            problems.append(f"{kind_name} at {at(device)} fits members {' and '.join(fits)}")
            claimed.add(number)
        if any(role_of(sibling, device) is not None for sibling in siblings):
            claimed.add(number)

    # Report shorted nets at this group's devices
    shorted = {}
    for number, device in enumerate(devices):
        if number in claimed and roles[number] is None:
            continue
        for found in device.terminals.values():
            for labels in found:
                if len(labels) > 1:
                    shorted.setdefault(labels, device)
    for labels, device in shorted.items():
        problems.append(f"nets {', '.join(sorted(labels))} are shorted, first at {at(device)}")

    # Report devices that no group claims
    if report_strays:
        strays = {}
        for number, device in enumerate(devices):
            if roles[number] is None and number not in claimed:
                strays.setdefault(describe_nets(device), []).append(device)
        for where, found in strays.items():
            problems.append(f"{plural(len(found), kind_name)} on {where}, first at {at(found[0])}, "
                            f"{'is' if len(found) == 1 else 'are'} neither active in a group nor a dummy")

    # Place each member's centroid
    centres = []
    for member in group["members"]:
        own = [device for device, role in zip(devices, roles) if role == member]
        if not own:
            problems.append(f"member {member} has no {kind_name}")
            continue
        centres.append((member, len(own), *centre_of(own)))
    dummy_roles = ["active" if role not in (None, DUMMY) else role for role in roles]
    if len(group["members"]) == 1:
        dummies = [n for n, role in enumerate(roles) if role == DUMMY]
        if "dummy_ends" in group and centres:
            axis, _, on_row = find_row(cell, devices, dummy_roles)
            dummies = [n for n in dummies if n in on_row] if axis else []
        if dummies:
            centres.append(("dummies", len(dummies), *centre_of([devices[n] for n in dummies])))
        else:
            problems.append(f"no dummy to hold member {next(iter(group['members']))} against")

    # Hold the largest distance to the limit
    parts = [f"{member} ({plural(count, 'unit')}) at {cell.at(x, y)}" for member, count, x, y in centres]
    passed = not problems
    expected = max(len(group["members"]), 2)
    if len(centres) == expected:
        within, text = hold_centres(cell, centres)
        passed = passed and within
        parts.append(text)
    else:
        passed = False
    if parts:
        problems.append(", ".join(parts))
    results.append(Result("group", name, group["name"], passed, "; ".join(problems)))

    # Check the dummies in their row or rings
    if not has_dummies:
        return

    def describe(number):
        device = devices[number]
        role = dummy_roles[number]
        if role is None:
            return f"{kind_name} on {describe_nets(device)} at {at(device)}"
        return f"{role} at {at(device)}"

    if "dummy_ends" in group:
        row_dummies(cell, group, devices, dummy_roles, describe, results)
    else:
        grid_dummies(cell, group, devices, dummy_roles, [], results)
