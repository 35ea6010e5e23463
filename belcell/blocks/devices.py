# Netlist lines of a block

def device(name, nodes, model, **params):
    """One instance line of a block's schematic template."""
    return dict(name=name, nodes=" ".join(nodes), model=model,
                params=" ".join(f"{key}={value:g}" for key, value in params.items()))


def repeat(prefix, count, nodes, model, params=None):
    """Equal fingers as separate instances, since ngspice can drop m= on a subcircuit."""
    return [device(f"{prefix}_{index}", nodes, model, **(params or {})) for index in range(count)]


def string(name, first, second, count, model, length, body="VSS"):
    """A resistor as equal units in series from first to second, inner nodes NAME_1 and on."""
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise ValueError(f"{name}: a string needs a whole count of at least 1 unit, not {count!r}")
    nodes = [first] + [f"{name}_{index}" for index in range(1, count)] + [second]
    return [device(f"{name}_{index}", (nodes[index], nodes[index + 1], body), model, l=length)
            for index in range(count)]



def stack(prefix, fingers, series, nodes, model, params):
    """Fingers in parallel, each a chain of series devices on one gate, drawn as one long device
    within the kit's longest modelled gate. nodes are drain, gate, source and body; the inner
    nodes are PREFIX_FINGER_INDEX."""
    for name, count in (("fingers", fingers), ("series", series)):
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"{prefix}: {name} must be a whole count of at least 1, not {count!r}")
    drain, gate, source, body = nodes
    found = []
    for finger in range(fingers):
        chain = [drain] + [f"{prefix}_{finger}_{index}" for index in range(1, series)] + [source]
        found += [device(f"{prefix}_{finger * series + index}",
                         (chain[index], gate, chain[index + 1], body), model, **params)
                  for index in range(series)]
    return found
