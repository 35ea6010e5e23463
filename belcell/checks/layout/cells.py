# Layout check of one cell

from belcell.checks.layout.configuration import validate_cell
from belcell.checks.layout.groups import check_group
from belcell.checks.layout.members import check_members
from belcell.checks.layout.results import Result
from belcell.checks.layout.rings import check_ring
from belcell.checks.layout.tracing import open_cell

UNREAD = "not checked, because the cell could not be read"


def check_cell(gds_path, cell_config):
    """Check one cell of the config against its GDS; return a list of Result."""
    validate_cell(cell_config)
    name = cell_config["name"]
    results = []
    cell, reason = open_cell(gds_path, name)

    # Fail every item of a cell that cannot be read
    if cell is None:
        results.append(Result("cell", name, None, False, reason))
        for group in cell_config.get("group", []):
            results.append(Result("group", name, group["name"], False, UNREAD))
            if "dummy_net" in group:
                results.append(Result("dummies", name, group["name"], False, UNREAD))
        for ring in cell_config.get("ring", []):
            results.append(Result("ring", name, ring["name"], False, UNREAD))
        return results

    groups = cell_config.get("group", [])
    for group in groups:
        if "members" not in group:
            check_group(cell, group, results)
            continue
        kin = [other for other in groups if "members" in other and other["kind"] == group["kind"]]
        siblings = [other for other in kin if other is not group]
        check_members(cell, group, siblings, kin[0] is group, results)
    for ring in cell_config.get("ring", []):
        check_ring(cell, ring, results)
    return results
