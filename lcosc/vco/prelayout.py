# ============================================================================
# prelayout.py                the VCO's pre-layout view
# ============================================================================
# The vco hierarchy of netlist/vco.spice with the extracted netlist of each
# primitive in place of its schematic, and the floor plan's wiring estimate as
# one capacitor a net in the view's top level. The estimate lives here and in
# no bench deck: the same decks later run on the extracted layout, which holds
# the real wiring (architecture, section 2.4.2). Standard library only.

import re

# every estimate element's name starts so; a bench deck must hold none
ESTIMATE_PREFIX = "cwire_estimate_"

# the floor plan's wiring estimate a net, fF to VSS: the tank rails carry the band
# bank and the varactor cells, 100 fF a side as in the sizing code's Tank.wiring_ff
# (50 fF differential). The spiral's own capacitance is in its netlist and is not
# counted again here.
WIRING_FF = {"OUTP": 100.0, "OUTN": 100.0}

TOP = "vco"


class ViewError(ValueError):
    """A pre-layout view that cannot be built from what it was given."""


def subcircuits(text, source):
    """The .subckt blocks of a SPICE text by name: (ports, lines), lines as written,
    continuation lines joined to their card for the ports. Comment lines are dropped."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise ViewError(f"{source}:{number}: a continuation line with no card before it")
            cards[-1][1].append(line)
            cards[-1][2] += " " + stripped[1:]
            continue
        cards.append([number, [line], stripped])

    found, name = {}, None
    for number, lines, card in cards:
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise ViewError(f"{source}:{number}: .subckt inside {name}")
            if len(words) < 2:
                raise ViewError(f"{source}:{number}: .subckt with no name")
            name = words[1]
            if name in found:
                raise ViewError(f"{source}:{number}: subcircuit {name} defined twice")
            ports = [w for w in words[2:] if "=" not in w]
            found[name] = (ports, list(lines))
            continue
        if name is None:
            if head in (".end",):
                continue
            raise ViewError(f"{source}:{number}: '{card[:40]}' lies outside a subcircuit")
        found[name][1].extend(lines)
        if head == ".ends":
            name = None
    if name is not None:
        raise ViewError(f"{source}: subcircuit {name} has no .ends")
    return found


def _norm(ports):
    return [p.upper() for p in ports]


def view(schematic, extracted, cells, wiring_ff=None, note=""):
    """SPICE text of the pre-layout view.

    schematic: the text of netlist/vco.spice; extracted: {cell: extracted netlist text};
    cells: the primitive cells to replace, each of which the schematic defines. Each
    extracted netlist must define its cell once, with the schematic's ports in the
    schematic's order; the other subcircuits stay as the schematic has them. wiring_ff:
    {net: fF} of the top level's estimate, each net a port or net of the top cell."""
    wiring_ff = WIRING_FF if wiring_ff is None else wiring_ff
    blocks = subcircuits(schematic, "schematic")
    if TOP not in blocks:
        raise ViewError(f"the schematic defines no {TOP}")
    for cell in cells:
        if cell not in blocks:
            raise ViewError(f"the schematic defines no {cell}")
        if cell not in extracted:
            raise ViewError(f"no extracted netlist of {cell}")
        found = subcircuits(extracted[cell], f"{cell} extracted")
        if list(found) != [cell]:
            raise ViewError(f"the extracted netlist of {cell} defines {sorted(found) or 'nothing'}, "
                            f"not {cell} alone")
        ports = found[cell][0]
        if _norm(ports) != _norm(blocks[cell][0]):
            raise ViewError(f"{cell}: extracted ports {' '.join(ports)} differ from the "
                            f"schematic's {' '.join(blocks[cell][0])}")
        if not any(line.strip().lower().startswith(("c", "x", "q", "m", "r"))
                   for line in found[cell][1][1:-1]):
            raise ViewError(f"the extracted netlist of {cell} holds no element")
        blocks[cell] = found[cell]

    top_ports, top_lines = blocks[TOP]
    nets = set(_norm(top_ports))
    for line in top_lines[1:-1]:
        for word in line.split()[1:]:
            if "=" not in word and not word.startswith("+"):
                nets.add(word.upper())
    estimate = []
    for net, ff in sorted(wiring_ff.items()):
        if net.upper() not in nets:
            raise ViewError(f"the estimate's net {net} is not a net of {TOP}")
        if not ff > 0:
            raise ViewError(f"the estimate on {net} is {ff!r} fF, not a positive capacitance")
        estimate.append(f"{ESTIMATE_PREFIX}{net.lower()} {net} VSS {ff:g}f")
    blocks[TOP] = (top_ports, top_lines[:-1] + [
        "* wiring estimate of the floor plan, fF to VSS (lcosc.vco.prelayout.WIRING_FF)"]
        + estimate + top_lines[-1:])

    lines = ["* vco pre-layout view: generated by lcosc.vco.prelayout, do not edit",
             "* the schematic's hierarchy with the extracted netlists of "
             + ", ".join(cells) + (f" ({note})" if note else ""),
             "* and an estimate of the wiring capacitance in the top cell: "
             + ", ".join(f"{net} {ff:g} fF" for net, ff in sorted(wiring_ff.items())), ""]
    for name, (_, block) in blocks.items():
        lines += block + [""]
    return "\n".join(lines)


ESTIMATE_CARD = re.compile(r"^\s*" + ESTIMATE_PREFIX, re.IGNORECASE)


def estimates_in(text):
    """Lines of a deck that hold an element of the wiring estimate."""
    return [line for line in text.splitlines() if ESTIMATE_CARD.match(line)]
