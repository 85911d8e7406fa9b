# Wiring capacitance of the core's signal nodes
import sys

NODES = ["P0", "P1", "P2", "P3", "E0", "E1", "E2", "E3"]
NETLIST = "build/signoff/core/netlists/core.spice"


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def capacitor(line, number=None):
    """Nets and value of an extracted capacitor line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "Cc":
        return None
    where = f"line {number}: " if number else ""
    if len(fields) < 4:
        raise ValueError(f"{where}capacitor without a value: {line.strip()}")
    try:
        value = parse_value(fields[3])
    except ValueError:
        raise ValueError(f"{where}unreadable capacitance: {line.strip()}") from None
    return fields[1].lower(), fields[2].lower(), value


def node_capacitance(lines, nodes):
    # sum every extracted capacitor on each node, coupling to any net included
    totals = {node.lower(): 0.0 for node in nodes}
    for number, line in enumerate(lines, 1):
        found = capacitor(line, number)
        if found is None:
            continue
        first, second, value = found
        for net in {first, second}:
            if net in totals:
                totals[net] += value
    missing = [node for node in nodes if totals[node.lower()] == 0.0]
    if missing:
        raise ValueError(f"no capacitance found on {', '.join(missing)}")
    return {node: totals[node.lower()] for node in nodes}


def coupling_matrix(lines, nodes):
    # coupling between every pair of the nodes; each pair must couple in the extraction
    index = {node.lower(): node for node in nodes}
    pairs = {}
    for number, line in enumerate(lines, 1):
        found = capacitor(line, number)
        if found is None:
            continue
        first, second, value = found
        if first in index and second in index and first != second:
            key = frozenset((index[first], index[second]))
            pairs[key] = pairs.get(key, 0.0) + value
    missing = [f"{a}-{b}" for i, a in enumerate(nodes) for b in nodes[i + 1:] if frozenset((a, b)) not in pairs]
    if missing:
        raise ValueError(f"no coupling found between {', '.join(missing)}")
    return {(a, b): pairs[frozenset((a, b))] for a in nodes for b in nodes if a != b}


def print_matrix(group, matrix):
    print(f"| {group[0][0]} coupling (fF) | " + " | ".join(group) + " |")
    print("|---" * (len(group) + 1) + "|")
    for a in group:
        cells = ["" if a == b else f"{matrix[a, b] * 1e15:.2f}" for b in group]
        print(f"| {a} | " + " | ".join(cells) + " |")
    values = [matrix[a, b] for i, a in enumerate(group) for b in group[i + 1:]]
    print(f"{group[0][0]} coupling from {min(values) * 1e15:.2f} to {max(values) * 1e15:.2f} fF")


def main(argv):
    path = argv[1] if len(argv) > 1 else NETLIST
    with open(path) as handle:
        lines = handle.readlines()
    totals = node_capacitance(lines, NODES)
    groups = [[node for node in NODES if node[0] == letter] for letter in "PE"]
    matrices = [coupling_matrix(lines, group) for group in groups]

    print(f"wiring capacitance from {path}")
    print("| Node | Capacitance (fF) |")
    print("|---|---|")
    for node, value in totals.items():
        print(f"| {node} | {value * 1e15:.2f} |")
    for group in ("P", "E"):
        values = [value for node, value in totals.items() if node[0] == group]
        print(f"{group} nodes spread {(max(values) - min(values)) * 1e15:.2f} fF")
    for group, matrix in zip(groups, matrices):
        print()
        print_matrix(group, matrix)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
