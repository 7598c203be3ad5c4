"""Flattens the transistors of a SPICE deck, with their hierarchical node names."""

import os
import re


class NetlistError(Exception):
    pass


MOS_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_")


def logical_lines(path, root, skip, seen=None):
    """Lines of a deck and the project files it includes, continuations joined."""
    seen = seen if seen is not None else set()
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    try:
        with open(path, encoding="latin-1") as handle:
            text = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error

    lines = []
    for line in text:
        line = line.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line.strip())

    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            name = words[1].strip("'\"").replace("$ROOT", root)
            name = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
            if any(name.startswith(prefix) for prefix in skip):
                continue
            result.extend(logical_lines(name, root, skip, seen))
        else:
            result.append(line)
    return result


def tokens(line):
    """Words of an element line; quoted or braced expressions stay whole."""
    return re.findall(r"\S+?=(?:'[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)|'[^']*'|\{[^}]*\}|\S+", line)


def transistors(deck, root, skip=()):
    """List of (instance path, drain, gate, source, body, polarity) of every transistor.

    Node names are lower case; polarity is "n" or "p", from the kit's model name. A bare
    M element, whose polarity is not in its line, is an error.
    """
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for line in logical_lines(deck, root, list(skip)):
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        words = tokens(lower)
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1], ports, [])
            continue
        if words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = current
            current = None
            continue
        if words[0].startswith("."):
            continue
        (current[2] if current is not None else top).append(words)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")

    found = []

    def expand(elements, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError("the hierarchy is deeper than 20 levels")
        for words in elements:
            name = words[0]
            if name[0] not in "xm":
                continue
            nets = [w for w in words[1:] if "=" not in w and not w.startswith("{")]
            model = nets.pop()
            path = prefix + name
            nodes = [mapping.get(n, n if n == "0" else f"{prefix}{n}") for n in nets]
            kit = MOS_MODEL.match(model)
            if name[0] == "m" and not kit:
                raise NetlistError(f"{path}: the polarity of model {model} is not known")
            if kit:
                if len(nodes) != 4:
                    raise NetlistError(f"{path}: {len(nodes)} terminals on a transistor")
                found.append((path, *nodes, kit.group(1)))
            elif model in subcircuits:
                _, ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {model}")
                expand(body, path + ".", dict(zip(ports, nodes)), depth + 1)

    expand(top, "", {}, 0)
    return found
