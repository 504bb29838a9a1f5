"""Thermal noise of res_xhigh_po bodies"""

import re

# Kit resistor whose body is noiseless in ngspice
MODEL = "sky130_fd_pr__res_xhigh_po"

# Model card of the bench noise resistors. It has no temperature coefficient, because ngspice
# applies none to the kit's body either: the body is an expression of its own voltage, which
# ngspice turns into a behavioural source that drops the resbody card's tc1 and tc2.
NOISE_MODEL = "gazlet_body_noise"
MODEL_LINE = f".model {NOISE_MODEL} r"

# Terminals of the kit resistor: two ends and the substrate
TERMINALS = 3


def body_resistance(w, l):
    """Return the kit's body resistance of one res_xhigh_po as an ngspice expression, w and l in um.

    This is rbody0 of models_resistors.spice: the corner's sheet resistance over the effective
    width, with the narrow-width correction below 0.69 um. The heads are plain resistors and carry
    their own noise, so they are left out.
    """
    length = f"({l:g}-0.0592)"
    width = f"(({w:g}-0.056+2*sw_polycd)-0.0672*max(0.69-{w:g},0))"
    return f"{{sw_sky130_fd_pr__res_xhigh_po_rs*{length}/{width}}}"


def source(name, node_a, node_b, w, l):
    """Return the lines of a 4kT/R noise current between two nodes for one body of w by l um.

    A noise resistor of the body's value is shorted by a zero-volt source, so its noise current
    flows in that source alone, and a current-controlled current source copies it between the
    nodes. The bench's DC and AC solutions are unchanged.
    """
    return [f"Rnoise_{name} noise_{name} 0 {NOISE_MODEL} r={body_resistance(w, l)}",
            f"Vnoise_{name} noise_{name} 0 0",
            f"Fnoise_{name} {node_a} {node_b} Vnoise_{name} 1"]


def add_body_noise(netlist):
    """Return a netlist with a 4kT/R noise source beside every res_xhigh_po instance.

    The first line of the netlist is its title, and the model card of the noise resistors goes
    right after it. Each source goes right after its instance, inside the same subcircuit, across
    the instance's two end nodes. Raise ValueError when the netlist holds no such instance, already
    holds the sources, or has an instance whose nodes, w or l can't be read.
    """
    lines = joined(netlist)
    if any(line.lower().startswith(MODEL_LINE) for line in lines):
        raise ValueError("the netlist already holds the body noise sources")

    # Sources after each instance
    written = [lines[0], MODEL_LINE]
    found = 0
    for line in lines[1:]:
        written.append(line)
        instance = body(line)
        if instance:
            found += 1
            name, node_a, node_b, w, l = instance
            written += source(f"{found}_{name}", node_a, node_b, w, l)
    if not found:
        raise ValueError(f"the netlist holds no {MODEL} instance")
    return "\n".join(written) + "\n"


def joined(netlist):
    """Return the lines of a netlist with continuation lines joined to the line they continue."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    if not lines:
        raise ValueError("the netlist is empty")
    return lines


def body(line):
    """Return (name, end a, end b, w, l) of a res_xhigh_po instance line, or None for any other line."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    if not tokens or tokens[0][0].lower() != "x":
        return None
    models = [index for index, token in enumerate(tokens) if token.lower() == MODEL]
    if not models:
        return None

    # Nodes before the model name, parameters after it
    position = models[0]
    nodes = tokens[1:position]
    if len(nodes) != TERMINALS:
        raise ValueError(f"{MODEL} instance has {len(nodes)} nodes, not {TERMINALS}: {line!r}")
    parameters = {}
    for token in tokens[position + 1:]:
        key, equals, value = token.partition("=")
        if not equals:
            raise ValueError(f"unreadable parameter {token!r} in {line!r}")
        parameters[key.lower()] = value
    values = {}
    for key in ("w", "l"):
        try:
            values[key] = float(parameters[key])
        except (KeyError, ValueError):
            raise ValueError(f"{MODEL} instance needs a plain number for {key}: {line!r}") from None
    if float(parameters.get("mult", "1")) != 1:
        raise ValueError(f"{MODEL} instance with mult other than 1 is not supported: {line!r}")
    return tokens[0][1:], nodes[0], nodes[1], values["w"], values["l"]
