"""Gate paths read from a hand-written subcircuit, for benches that copy part of a block."""

SUPPLIES = ("va", "vss")


def instances(text, subcircuit):
    """Instance lines of one subcircuit as word lists, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == subcircuit
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == "+" and lines:
            lines[-1] += words[1:]
        elif inside and keyword.startswith("x"):
            lines.append(words)
    return lines


def pins(words):
    """Inputs and output of a gate instance whose ports end in: output, va, vss."""
    nets = words[1:-1]
    if len(nets) < 4 or tuple(nets[-2:]) != SUPPLIES:
        raise ValueError(f"{words[0]}: not a gate with ports ending in output, va, vss")
    return nets[:-3], nets[-3]


def reach(start, steps):
    reached, grown = {start}, True
    while grown:
        grown = False
        for here, there in steps:
            if here in reached and there not in reached:
                reached.add(there)
                grown = True
    return reached


def path_between(text, subcircuit, source, target, side_inputs=()):
    """Instance lines of the gates between net source and net target, in signal order.

    Only gates on a path from source to target are kept. Any other input of those gates
    must be one of side_inputs, since the bench provides nothing else.
    """
    gates = []
    for words in instances(text, subcircuit):
        try:
            gates.append((words, *pins(words)))
        except ValueError:
            continue
    edges = [(net, output) for _, inputs, output in gates for net in inputs]
    forward = reach(source, edges)
    backward = reach(target, [(there, here) for here, there in edges])
    if target not in forward:
        raise ValueError(f"{subcircuit}: no gate path from {source} to {target}")
    on_path = forward & backward

    stage = [(words, inputs, output) for words, inputs, output in gates
             if output in on_path and output != source and set(inputs) & on_path]
    for words, inputs, _ in stage:
        stray = set(inputs) - on_path - set(side_inputs)
        if stray:
            raise ValueError(f"{subcircuit}: {words[0]} also needs {', '.join(sorted(stray))}")

    ordered, known = [], {source}
    while stage:
        ready = [gate for gate in stage if set(gate[1]) & known]
        if not ready:
            raise ValueError(f"{subcircuit}: gates between {source} and {target} form a loop")
        for gate in ready:
            stage.remove(gate)
            ordered.append(gate[0])
            known.add(gate[2])
    return ordered
