"""Text helpers shared by the netlist and bench generators."""


def wrap(text, width=100):
    """Folds a long SPICE line into continuation lines."""
    words = text.split()
    out, line = [], words[0]
    for word in words[1:]:
        if len(line) + 1 + len(word) > width:
            out.append(line)
            line = "+ " + word
        else:
            line += " " + word
    out.append(line)
    return out
