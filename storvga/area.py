"""Device footprint of a schematic netlist, for the area estimate of the blocks that are not drawn."""

import ast
import operator
import re

from storvga.measure import MeasureError

# source and drain strip beside each gate finger, and contact heads of a poly resistor
DIFFUSION_UM = 0.29
RESISTOR_HEADS_UM = 2.0

_OPERATORS = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}


def evaluate(text, params):
    """A SPICE parameter expression of numbers, names and + - * / ( )."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in params:
                raise MeasureError(f"unknown parameter {node.id} in '{text}'")
            return params[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise MeasureError(f"cannot evaluate '{text}'")

    try:
        return float(walk(ast.parse(text.strip().strip("'{}"), mode="eval")))
    except SyntaxError as error:
        raise MeasureError(f"cannot evaluate '{text}'") from error


def _assignments(fields):
    found = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            found[key.lower()] = value
    return found


def _fields(line):
    # quoted expressions hold no spaces in xschem netlists, so a plain split keeps them whole
    return line.split()


def subcircuits(text):
    """Subcircuits by name: (default parameters, body lines), with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    found = {}
    current = None
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            fields = _fields(line)
            current = fields[1]
            found[current] = (_assignments(fields[2:]), [])
        elif lowered.startswith(".ends"):
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def footprint(cells, name, params=None, seen=()):
    """Summed device footprint of one subcircuit in um2, its instances expanded."""
    if name not in cells:
        raise MeasureError(f"no subcircuit {name}")
    if name in seen:
        raise MeasureError(f"{name} instantiates itself")
    defaults, body = cells[name]
    scope = {key: evaluate(value, {}) for key, value in defaults.items()}
    scope.update(params or {})
    total = 0.0
    for line in body:
        fields = _fields(line)
        if not fields[0].lower().startswith("x"):
            continue
        values = _assignments(fields[1:])
        model = next((field for field in fields[1:] if "=" not in field and field.startswith("sky130_fd_pr__")), None)
        count = evaluate(values.get("mult", "1"), scope) * evaluate(values.get("m", "1"), scope)
        if model is None:
            positional = [field for field in fields[1:] if "=" not in field]
            child = positional[-1]
            child_params = {key: evaluate(value, scope) for key, value in values.items()}
            total += count * footprint(cells, child, child_params, seen + (name,))
            continue
        width = evaluate(values["w"], scope)
        length = evaluate(values["l"], scope)
        if "fet" in model:
            total += count * width * (length + 2 * DIFFUSION_UM)
        elif "res" in model:
            total += count * width * (length + RESISTOR_HEADS_UM)
        elif "cap" in model:
            total += count * evaluate(values.get("mf", "1"), scope) * width * length
        else:
            raise MeasureError(f"no footprint rule for {model}")
    return total


def liberty_areas(text):
    """Cell areas of a Liberty file, by cell name."""
    found = {}
    for match in re.finditer(r'cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', text):
        area = re.search(r"\barea\s*:\s*([0-9.eE+-]+)", text[match.end():match.end() + 4000])
        if area:
            found[match.group(1)] = float(area.group(1))
    if not found:
        raise MeasureError("no cell areas in the Liberty text")
    return found


def netlist_cells(text, prefix="sky130_fd_sc_hd__"):
    """Instances of kit cells in a gate-level Verilog netlist, counted by cell."""
    counts = {}
    for match in re.finditer(rf"^\s*({re.escape(prefix)}\w+)\s+\\?[\w.\[\]$]+\s*\(", text, re.MULTILINE):
        counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    if not counts:
        raise MeasureError("no kit cells in the netlist")
    return counts
