"""Transistor count and ideal-element scan of a hierarchical SPICE netlist."""

import re

MOSFET_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet", re.IGNORECASE)
IDEAL_PREFIXES = ("a", "b", "e", "f", "g", "h", "i", "s", "t", "v", "w")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(texts):
    subckts = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                if current is not None:
                    raise ValueError(f"nested .subckt in {current}")
                current = words[1].lower()
                subckts[current] = []
            elif key == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                current = None
            elif current is not None:
                subckts[current].append(words)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return subckts


QUOTED = re.compile(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"")


def instance_target(words):
    """Subcircuit or model name of an X line: the last word before the parameters."""
    bare = QUOTED.sub("", " ".join(words[1:])).split()
    names = [w for w in bare if "=" not in w]
    if not names:
        raise ValueError(f"instance {words[0]} names nothing")
    return names[-1].lower()


def count_transistors(subckts, name, memo=None):
    memo = {} if memo is None else memo
    name = name.lower()
    if name in memo:
        return memo[name]
    if name not in subckts:
        raise ValueError(f"subcircuit {name} is not defined")
    total = 0
    for words in subckts[name]:
        kind = words[0][0].lower()
        if kind == "m":
            total += 1
        elif kind == "x":
            target = instance_target(words)
            if MOSFET_MODEL.match(target):
                total += 1
            elif target in subckts:
                total += count_transistors(subckts, target, memo)
            elif not target.startswith("sky130_fd_pr__"):
                raise ValueError(f"{name}.{words[0]} instances undefined {target}")
    memo[name] = total
    return total


def ideal_elements(subckts, prefix="kaomul_"):
    """Elements in the IP's own subcircuits that are not kit devices, passives or instances."""
    found = []
    for name, body in subckts.items():
        if not name.startswith(prefix):
            continue
        for words in body:
            if words[0][0].lower() in IDEAL_PREFIXES:
                found.append(f"{name}.{words[0]}")
    return found


def check_ip(subckts, leaves):
    """Raise ValueError when a leaf holds no transistor or the IP holds an ideal element."""
    for leaf in leaves:
        if count_transistors(subckts, leaf) == 0:
            raise ValueError(f"{leaf} has no transistors")
    ideal = ideal_elements(subckts)
    if ideal:
        raise ValueError("ideal elements in the IP: " + " ".join(ideal))
