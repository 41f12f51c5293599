import math
import re

CARRIER = 2.45e9
# Least self-resonance of every coil, as a multiple of the carrier, stated in the datasheet (Coils) and used by
# the integration environment
LEAST_SELF_RESONANCE = 2.5
ITERATIONS = 60


class CoilError(ValueError):
    """A netlist whose coils cannot be given their self-capacitance."""


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip(), re.I)
    if not match:
        raise CoilError(f"not a SPICE number: {text!r}")
    return float(match[1]) * scale.get((match[2] or "").lower(), 1.0)


def impedance(inductance, resistance, capacitance, frequency=CARRIER):
    """Inductance in series with its loss resistor, with the self-capacitance across both."""
    omega = 2 * math.pi * frequency
    branch = complex(resistance, omega * inductance)
    return branch if capacitance == 0 else 1 / (1 / branch + 1j * omega * capacitance)


def held_coil(inductance, resistance, multiple, frequency=CARRIER):
    """(L, R, C) of a coil that resonates at multiple times the carrier and still reads R + j w L there.

    The self-capacitance across a bare L and R would raise the inductance seen at the carrier by
    1 / (1 - 1 / multiple^2) and lower its Q, so the branch inside it is made smaller until the whole coil
    keeps its inductance and Q at the carrier. C resonates the inner L at the multiple.
    """
    if not multiple > 1:
        raise CoilError(f"a self-resonance at {multiple:g} times the carrier lies at or below the carrier")
    if not (inductance > 0 and resistance >= 0):
        raise CoilError(f"a coil of {inductance:g} H with {resistance:g} ohm of loss")
    omega = 2 * math.pi * frequency
    share = 1 / multiple ** 2                      # (f / f_srf)^2, which is w^2 L C of the inner branch
    wanted = 1 / complex(resistance, omega * inductance)
    reactance = omega * inductance * (1 - share)
    for _ in range(ITERATIONS):
        branch = 1 / (wanted - 1j * share / reactance)
        reactance = branch.imag
        if not (reactance > 0 and branch.real >= 0):
            raise CoilError(f"no coil of {inductance:g} H resonates at {multiple:g} times the carrier")
    inner = reactance / omega
    capacitance = share / (omega ** 2 * inner)
    if abs(impedance(inner, branch.real, capacitance, frequency) * wanted - 1) > 1e-6:
        raise CoilError(f"a coil of {inductance:g} H at {multiple:g} times the carrier did not converge")
    return inner, branch.real, capacitance


# NETLISTS
def _blocks(lines):
    """(first, last) line numbers of each subcircuit."""
    starts = [number for number, line in enumerate(lines) if re.match(r"\**\.subckt\b", line, re.I)]
    ends = [number for number, line in enumerate(lines) if re.match(r"\**\.ends\b", line, re.I)]
    if len(starts) != len(ends) or any(end < start for start, end in zip(starts, ends)):
        raise CoilError("the netlist's .subckt and .ends lines do not pair")
    if not starts:
        raise CoilError("the netlist holds no subcircuit")
    return list(zip(starts, ends))


def _coils(lines, first, last):
    """Each coil of one block as (line of L, line of its loss resistor, outer ends)."""
    words = {number: lines[number].split() for number in range(first, last)}
    coils = [number for number, word in words.items() if word and re.fullmatch(r"L\w*", word[0], re.I)]
    losses = [number for number, word in words.items() if word and re.fullmatch(r"R\w*_loss", word[0], re.I)]
    found, used = [], set()
    for number in coils:
        ends = words[number][1:3]
        series = [loss for loss in losses if set(words[loss][1:3]) & set(ends)]
        if len(series) != 1 or len(set(words[series[0]][1:3]) & set(ends)) != 1:
            raise CoilError(f"coil {words[number][0]} needs exactly one loss resistor in series with it")
        loss = series[0]
        joint = (set(words[loss][1:3]) & set(ends)).pop()
        start = ends[1] if ends[0] == joint else ends[0]
        end = words[loss][2] if words[loss][1] == joint else words[loss][1]
        found.append((number, loss, start, end))
        used.add(loss)
    if used != set(losses):
        raise CoilError(f"{len(losses) - len(used)} loss resistors have no coil")
    return found


def has_self_capacitance(netlist):
    return bool(re.search(r"(?im)^cself_", netlist))


def hold_coils(netlist, multiple, frequency=CARRIER):
    """The netlist with every coil resonating at multiple times the carrier at its own L and Q there.

    Returns the text and [(block line, coil, L, R, inner L, inner R, C)]. Each coil is an L line with exactly one
    R..._loss line in series.
    """
    lines = netlist.splitlines()
    changes, found = {}, []
    for first, last in _blocks(lines):
        added = []
        for coil, loss, start, end in _coils(lines, first, last):
            coil_words, loss_words = lines[coil].split(), lines[loss].split()
            inductance, resistance = spice_number(coil_words[3]), spice_number(loss_words[3])
            inner, inner_loss, capacitance = held_coil(inductance, resistance, multiple, frequency)
            changes[coil] = " ".join([*coil_words[:3], f"{inner:.6g}", *coil_words[4:]])
            changes[loss] = " ".join([*loss_words[:3], f"{inner_loss:.6g}", *loss_words[4:]])
            added.append(f"cself_{coil_words[0]} {start} {end} {capacitance:.6g}")
            found.append((lines[first].split()[1], coil_words[0], inductance, resistance, inner, inner_loss, capacitance))
        if added:
            changes[last] = "\n".join([f"* SELF-RESONANCE AT {multiple:g} TIMES THE CARRIER, L AND Q HELD THERE",
                                       *added, lines[last]])
    if not found:
        raise CoilError("the netlist holds no coil")
    text = "\n".join(changes.get(number, line) for number, line in enumerate(lines))
    return text + "\n", found
