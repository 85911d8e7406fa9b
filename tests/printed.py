# Figures printed by a post step


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return figures
