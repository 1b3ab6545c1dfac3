"""CDL reading shared by the template reader and the LEF writer."""


def logical_lines(text):
    """Lines of a CDL with '+' continuation lines joined to the line before."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines
