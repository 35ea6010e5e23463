# Kit model card values for the hand calculations

import re
from dataclasses import dataclass
from pathlib import Path

from belcell.kit import KitError

CARD_DEVICE = "sky130_fd_pr__res_xhigh_po"
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
HEAD_PARAMETER = "sw_poly_head_res"
POLY_BIAS_PARAMETER = "sw_polycd"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class XhighCard:
    """Values of the res_xhigh_po model card, in ohm and um."""

    sheet: float
    length_offset: float
    width_offset: float
    poly_bias: float
    head: float
    head_width_offset: float
    narrow_width: float

    def effective_width(self, width):
        if width < self.narrow_width:
            raise KitError(f"{CARD_DEVICE}: width {width} um is in the narrow range that the "
                           f"hand formula leaves out")
        return width - self.width_offset + 2 * self.poly_bias

    def body_ohms(self, length, width):
        return self.sheet * (length - self.length_offset) / self.effective_width(width)

    def head_ohms(self, width):
        return self.head / (self.effective_width(width) + self.head_width_offset)

    def unit_ohms(self, length, width):
        """Body and both heads at zero bias, as the card states them."""
        return self.body_ohms(length, width) + 2 * self.head_ohms(width)


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read model file {path}: {error}") from None


def model_section(kit, corner="tt"):
    """Parameters and included files of one corner of the combined model set."""
    library = kit.model_lib
    parameters, files, inside = {}, [], False
    for line in read_lines(library):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == corner:
            inside = True
        elif inside and keyword == ".endl":
            break
        elif inside and keyword == ".include":
            files.append(library.parent / words[1].strip("'\""))
        elif inside and keyword == ".param":
            match = re.fullmatch(rf"\.param\s+(\w+)\s*=\s*({NUMBER})\s*", line.strip(),
                                 re.IGNORECASE)
            if not match:
                raise KitError(f"{library}: section {corner}: unread line {line.strip()!r}")
            parameters[match.group(1).lower()] = float(match.group(2))
    if not files:
        raise KitError(f"{library}: no section {corner} with included files")
    return parameters, files


def card_value(text, pattern, what, source):
    match = re.search(pattern, text)
    if not match:
        raise KitError(f"{source}: cannot read {what} of {CARD_DEVICE}")
    return [float(group) for group in match.groups()]


def xhigh_card(kit, corner="tt"):
    """Read the res_xhigh_po body and head terms of one corner from the kit's combined model set."""
    section, files = model_section(kit, corner)
    if "corner_factor" not in section:
        raise KitError(f"{kit.model_lib}: section {corner} sets no corner_factor")
    texts = {path: "\n".join(read_lines(path)) for path in files}

    # Take each parameter from the last file that sets it, as ngspice does
    def parameter(name):
        pattern = rf"(?im)^\.param\s+{name}\s*=\s*(.*)$"
        found = [(path, match.group(1)) for path, text in texts.items()
                 for match in re.finditer(pattern, text)]
        if not found:
            raise KitError(f"{kit.model_lib} {corner}: no parameter {name}")
        path, value = found[-1]
        match = re.match(rf"\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                         value.strip())
        if not match:
            raise KitError(f"{path}: {name} is not of the form {{nominal+corner_factor*shift}}")
        return float(match.group(1)) + section["corner_factor"] * float(match.group(2))

    # Find the scalable subcircuit
    pattern = rf"(?ims)^\.subckt\s+{CARD_DEVICE}\s.*?^\.ends\s+{CARD_DEVICE}\b"
    bodies = [(path, match.group(0)) for path, text in texts.items()
              for match in re.finditer(pattern, text)]
    if len(bodies) != 1:
        raise KitError(f"{kit.model_lib} {corner}: {len(bodies)} subcircuits {CARD_DEVICE}, "
                       f"not 1")
    source, body = bodies[0]
    body = re.sub(r"\s+", "", body)

    # Read the body and head terms
    (length_offset,) = card_value(body, rf"leff=\{{l-({NUMBER})\}}", "leff", source)
    (width_offset,) = card_value(body, rf"weff=\{{w-({NUMBER})\+2\*{POLY_BIAS_PARAMETER}\}}",
                                 "weff", source)
    head, _, narrow_width, head_width_offset = card_value(
        body, rf"rhead0=\{{({NUMBER})/\(weff-({NUMBER})\*max\(({NUMBER})-w,0\)\+({NUMBER})\)\}}",
        "rhead0", source)
    card_value(body, rf"rbody0=\{{{SHEET_PARAMETER}\*leff/\(weff-{NUMBER}\*max\({NUMBER}-w,0\)\)\}}",
               "rbody0", source)
    card_value(body, rf"rhead=\{{rhead0\*{HEAD_PARAMETER}\*\(", "rhead", source)

    return XhighCard(sheet=parameter(SHEET_PARAMETER), length_offset=length_offset,
                     width_offset=width_offset, poly_bias=parameter(POLY_BIAS_PARAMETER),
                     head=head * parameter(HEAD_PARAMETER), head_width_offset=head_width_offset,
                     narrow_width=narrow_width)


def kit_mim_coefficients(model_lib, section="tt"):
    """Area (F/um2) and perimeter (F/um) capacitance of cap_mim_m3_1 in one section of the model set."""
    text = Path(model_lib).read_text()
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.M | re.S)
    if match is None:
        raise LookupError(f"{model_lib}: no section {section}")
    values = {}
    for include in re.findall(r"^\.include\s+(\S+)", match.group(1), re.M):
        path = Path(model_lib).parent / include.strip("\"'")
        for name, value in re.findall(r"\b(camimc|cpmimc)\s*=\s*([-+0-9.eE]+)", path.read_text()):
            values.setdefault(name, set()).add(float(value))
    if sorted(values) != ["camimc", "cpmimc"] or any(len(found) != 1 for found in values.values()):
        raise LookupError(f"{model_lib} section {section}: camimc and cpmimc not found once each: {values}")
    return values["camimc"].pop(), values["cpmimc"].pop()
