"""Magic Tcl writer"""


class LayoutError(RuntimeError):
    pass


def um(value):
    return f"{value / 1000:.3f}"


PROCEDURES = """\
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc place_turned {cell name orientation x y} {
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name index use x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint m2
    label $name c m2
    port make $index
    port use $use
}
"""


class Script:
    """Lines of a Magic script, with the bounding box of what they paint."""

    def __init__(self):
        self.lines = []
        self.box = None

    def add(self, line=""):
        self.lines.append(line)

    def comment(self, text):
        self.lines.append(f"# {text}")

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        if x1 % 5 or y1 % 5 or x2 % 5 or y2 % 5:
            raise LayoutError(f"{layer} box ({x1}, {y1}) ({x2}, {y2}) nm is off Magic's 5 nm grid")
        self.lines.append(f"rect {layer} {um(x1)} {um(y1)} {um(x2)} {um(y2)}")
        self.grow(x1, y1, x2, y2)

    def square(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def grow(self, x1, y1, x2, y2):
        if self.box is None:
            self.box = [x1, y1, x2, y2]
        else:
            self.box = [min(self.box[0], x1), min(self.box[1], y1), max(self.box[2], x2), max(self.box[3], y2)]

    def text(self):
        return "\n".join(self.lines) + "\n"
