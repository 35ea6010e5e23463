# Magic Tcl writer


def script(layout, gds_path, mag_dir, lef_path=None):
    """Return a Magic script that paints a cell and writes its .mag, its GDS and, if asked, its LEF."""
    grid = layout.kit.grid_nm
    magic = layout.kit.magic_layers

    def values(box):
        return f"{box.x1 // grid} {box.y1 // grid} {box.x2 // grid} {box.y2 // grid}"

    lines = [
        f"# {layout.name}, written by belcell",
        "drc off",
        "snap internal",
        f"cellname rename (UNNAMED) {layout.name}",
        f"load {layout.name}",
        "select top cell",
        "edit",
    ]

    # Paint in the order drawn, so later wells replace earlier ones
    for layer, box in layout.shapes:
        lines.append(f"box values {values(box)}")
        lines.append(f"paint {magic[layer]}")

    # Label the ports on metal
    for port in layout.ports:
        lines.append(f"box values {values(port.box)}")
        lines.append(f"label {port.name} c {magic[port.layer]}")
        lines.append(f"port make {port.index}")
        lines.append(f"port {port.name} class inout")
        lines.append(f"port {port.name} use signal")

    # Write the views
    lines += [
        "select top cell",
        f"cd {mag_dir}",
        f"save {layout.name}",
        f"gds write {gds_path}",
    ]
    if lef_path is not None:
        lines.append(f"lef write {lef_path} -hide")
    return "\n".join(lines) + "\n"
