# Loop gain of an amplifier in its block

import math
import re
from dataclasses import dataclass
from pathlib import Path

from belcell import sim

# AC sweep and its table
START_HZ = 1.0
STOP_HZ = 1e9
PER_DECADE = 50
TABLE = "loop.txt"
COLUMNS = ("frequency", "loop_re", "loop_im", "probe_re", "probe_im")


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Margins:
    unity_hz: float
    phase_margin: float
    crossover_hz: float = None
    gain_margin_db: float = None


def sweep_rows():
    return round(PER_DECADE * math.log10(STOP_HZ / START_HZ)) + 1


# Break the loop

def instances(lines):
    """Instance lines as name -> (nodes, model), in netlist order."""
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        pins = [word for word in words[1:] if "=" not in word]
        found[words[0]] = (pins[:-1], pins[-1] if pins else None)
    return found


def move_gates(text, cell, new_cell, gate, broken, prefixes, writer):
    """The netlist with the gates of the named fingers moved from one net to a new port.

    The cell is renamed new_cell and gains the ports gate and broken, in that order.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise LoopError(f"{len(starts)} '.subckt {cell}' lines, need exactly 1")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].lower().split()[:1] in ([".ends"], [".subckt"])), None)
    if end is None or lines[end].lower().startswith(".subckt"):
        raise LoopError(f"no .ends closes .subckt {cell}, or another .subckt opens inside it")
    if any(word.upper() == broken.upper() for line in lines for word in line.split()):
        raise LoopError(f"the netlist already uses the name {broken}")
    header = lines[start].split()
    if any(word.upper() == gate.upper() for word in header):
        raise LoopError(f"{gate} is already a port of {cell}")

    # Move each finger's gate
    body = lines[start + 1:end]
    moved = {prefix: 0 for prefix in prefixes}
    pattern = re.compile(rf"X({'|'.join(prefixes)})_\d+", re.IGNORECASE)
    for index, line in enumerate(body):
        words = line.split()
        match = pattern.fullmatch(words[0]) if words else None
        if not match:
            continue
        if len([word for word in words if "=" not in word]) < 6:
            raise LoopError(f"{words[0]} does not list drain, gate, source, body and model "
                            f"on its first line")
        if words[2].upper() != gate.upper():
            raise LoopError(f"{words[0]} has its gate on {words[2]}, not {gate}")
        words[2] = broken
        body[index] = " ".join(words)
        moved[match.group(1).upper()] += 1
    missing = [prefix for prefix, count in moved.items() if count == 0]
    if missing:
        raise LoopError(f"no {' or '.join(missing)} fingers in {cell}")
    elements = [line.split() for line in body if line.strip()[:1] not in ("", "*", ".", "+")]
    if not any(gate.upper() in (word.upper() for word in words[1:]) for words in elements):
        raise LoopError(f"no device is left on {gate} to drive the gates")

    # Give the cell its new name and ports
    ends = ".ends" if len(lines[end].split()) == 1 else f".ends {new_cell}"
    title = (f"* {new_cell}: {cell} with the {' and '.join(prefixes)} gates moved from "
             f"{gate} to {broken}, written by {writer}")
    return "\n".join([title, *lines[:start], " ".join([header[0], new_cell, *header[2:], gate,
                                                         broken]),
                      *body, ends, *lines[end + 1:]]) + "\n"


# Read the loop gain

def read_table(path):
    """Frequencies and the two loop gains of the bench's table."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LoopError(f"cannot read the loop table: {error}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split() != list(COLUMNS):
        raise LoopError(f"{path}: the header is not '{' '.join(COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise LoopError(f"{path} line {number}: {len(words)} columns, need {len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path} line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path} line {number}: not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) != sweep_rows():
        raise LoopError(f"{path}: {len(rows)} rows, the sweep gives {sweep_rows()}")
    frequency = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise LoopError(f"{path}: the frequencies do not rise")
    if not (math.isclose(frequency[0], START_HZ, rel_tol=1e-6)
            and math.isclose(frequency[-1], STOP_HZ, rel_tol=1e-6)):
        raise LoopError(f"{path}: the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                        f"not {START_HZ:g} to {STOP_HZ:g} Hz")
    loop = [complex(row[1], row[2]) for row in rows]
    probe = [complex(row[3], row[4]) for row in rows]
    return frequency, loop, probe


def unwrapped_phase(gain):
    phases = []
    for value in gain:
        phase = math.degrees(math.atan2(value.imag, value.real))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def crossing(frequency, trace, index, level):
    """Frequency and share of the step where trace passes level between index and index + 1."""
    share = (level - trace[index]) / (trace[index + 1] - trace[index])
    low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
    return 10 ** (low + share * (high - low)), share


def margins(frequency, gain):
    """Unity-gain frequency, phase margin, phase crossover and gain margin of a loop gain."""
    if any(value == 0 for value in gain):
        raise LoopError("the loop gain is zero somewhere in the sweep")
    level = [20 * math.log10(abs(value)) for value in gain]
    phase = unwrapped_phase(gain)
    count = len(frequency)
    if abs(phase[0]) >= 90:
        raise LoopError(f"the loop phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, "
                        f"so the loop is not negative feedback there")
    if level[0] <= 0:
        raise LoopError(f"the loop gain is {level[0]:.2f} dB at {frequency[0]:g} Hz "
                        f"and never crosses 1")
    falls = [index for index in range(count - 1) if level[index] > 0 >= level[index + 1]]
    if not falls:
        raise LoopError(f"the loop gain stays above 1 up to {frequency[-1]:g} Hz")
    rises = [index for index in range(falls[0], count - 1) if level[index] <= 0 < level[index + 1]]
    if rises:
        raise LoopError(f"the loop gain rises through 1 again near {frequency[rises[0]]:.4g} Hz, "
                        f"so there is no single phase margin")

    # Read the phase at the gain crossing
    index = falls[0]
    unity, share = crossing(frequency, level, index, 0.0)
    phase_margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])

    # Read the gain where the phase first reaches -180 deg
    turns = [index for index in range(count - 1) if phase[index] > -180 >= phase[index + 1]]
    if not turns:
        return Margins(unity, phase_margin)
    index = turns[0]
    crossover, share = crossing(frequency, phase, index, -180.0)
    gain_margin = -(level[index] + share * (level[index + 1] - level[index]))
    return Margins(unity, phase_margin, crossover, gain_margin)


@dataclass(kw_only=True)
class LoopRun:
    """One run of a loop bench: its figures and margins, or the reason it gives none. Each bench
    extends it with the point it ran at."""

    figures: dict = None
    cpu_s: float = None
    loop: Margins = None
    probe: Margins = None
    probe_reason: str = None
    refusal: str = None
    hand: dict = None


def run_loop(found, deck, folder, required, live_reasons, dead):
    """Run a loop bench into the record found, refuse a DC point that live_reasons finds dead,
    and read both margins.

    The probe's margins are optional: when it gives none, probe_reason says why.
    """
    try:
        result = sim.run(deck, folder, required=required)
    except sim.SimError as error:
        found.refusal = str(error).splitlines()[0]
        return found
    found.figures, found.cpu_s = result.figures, result.cpu_s

    # Refuse a DC point that is not live
    reasons = live_reasons(result.figures)
    if reasons:
        found.refusal = f"{dead}: " + "; ".join(reasons)
        return found

    # Read the margins
    try:
        frequency, loop, probe = read_table(Path(result.run_dir) / TABLE)
        found.loop = margins(frequency, loop)
    except LoopError as error:
        found.refusal = str(error)
        return found
    try:
        found.probe = margins(frequency, probe)
    except LoopError as error:
        found.probe_reason = str(error)
    return found
