# Polyphase rows of a core netlist, shared by the model's tests
from quadclk import polyphase


def polyphase_rows():
    """Three stages in which each node takes its resistor from input k and its capacitor from input k-1."""
    lines = []
    inputs = [["INP", "INP", "INN", "INN"], *polyphase.STAGES[:2]]
    number = 0
    for nodes, previous in zip(polyphase.STAGES, inputs):
        for k, node in enumerate(nodes):
            lines.append(f"X{number} {previous[k]} {node} VSS rppd l=3.58u w=5u b=0")
            lines.append(f"X{number + 1} {previous[(k - 1) % 4]} {node} cap_cmim l=13.5u w=13.5u")
            number += 2
    return lines
