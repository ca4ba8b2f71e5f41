import re
from bisect import bisect_right

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.\-+\[\]!&|*^\'$]+|[(){}:;,]')


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def find(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def name(self):
        return self.args[0] if self.args else ""


def _unquote(text):
    return text[1:-1] if text.startswith('"') else text


def _parse(tokens, position, group):
    while position < len(tokens):
        token = tokens[position]
        if token == "}":
            return position + 1
        following = tokens[position + 1] if position + 1 < len(tokens) else ""
        if following == ":":
            end = tokens.index(";", position)
            group.attributes[token] = " ".join(_unquote(t) for t in tokens[position + 2:end])
            position = end + 1
        elif following == "(":
            close = tokens.index(")", position)
            args = [_unquote(t) for t in tokens[position + 2:close] if t != ","]
            if close + 1 < len(tokens) and tokens[close + 1] == "{":
                child = Group(token, args)
                group.groups.append(child)
                position = _parse(tokens, close + 2, child)
            else:
                group.attributes.setdefault(token, args)
                position = close + 2 if close + 1 < len(tokens) and tokens[close + 1] == ";" else close + 1
        else:
            raise ValueError(f"unexpected Liberty token {token!r}")
    return position


def parse(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    root = Group("root", [])
    _parse(TOKEN.findall(text), 0, root)
    return root


def read_cells(path, names):
    """Parse only the named cells of a Liberty file."""
    with open(path) as handle:
        text = handle.read()
    cells = {}
    for name in names:
        match = re.search(r'cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text)
        if not match:
            raise KeyError(f"cell {name} is not in {path}")
        depth, end = 1, match.end()
        while depth:
            char = text[end]
            depth += char == "{"
            depth -= char == "}"
            end += 1
        cells[name] = parse(text[match.start():end]).groups[0]
    return cells


def numbers(text):
    return [float(value) for value in re.split(r"[,\s]+", text.strip()) if value]


def table_value(table, slew, load):
    """Bilinear interpolation of a delay table at an input slew (ns) and a load (pF)."""
    slews = numbers(table.attributes["index_1"][0])
    loads = numbers(table.attributes["index_2"][0])
    rows = [numbers(row) for row in table.attributes["values"]]
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise ValueError(f"slew {slew} or load {load} lies outside the table")

    def bracket(axis, value):
        upper = min(max(bisect_right(axis, value), 1), len(axis) - 1)
        lower = upper - 1
        return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])

    i0, i1, fs = bracket(slews, slew)
    j0, j1, fl = bracket(loads, load)
    low = rows[i0][j0] * (1 - fl) + rows[i0][j1] * fl
    high = rows[i1][j0] * (1 - fl) + rows[i1][j1] * fl
    return low * (1 - fs) + high * fs


def delay_arcs(cell, slew, load):
    """Every delay arc of a cell as (delay, output, related pin, output edge, timing type, sense)."""
    arcs = []
    for pin in cell.find("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            sense = timing.attributes.get("timing_sense", "")
            for table in timing.groups:
                if table.kind in ("cell_rise", "cell_fall"):
                    edge = "rise" if table.kind == "cell_rise" else "fall"
                    arcs.append((table_value(table, slew, load), pin.name(),
                                 timing.attributes["related_pin"], edge, kind, sense))
    return arcs
