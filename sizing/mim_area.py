"""MIM area of the column outside the pixel, of the pixel and of array_bias, from the netlists in spice/."""

import argparse
import ast
import operator
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MIM = "sky130_fd_pr__cap_mim_m3_1"
COLUMN_BLOCKS = ("ota", "cds", "comparator", "column_bias")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class NetlistError(Exception):
    """A netlist line that the area count cannot read."""


def evaluate(text, parameters):
    """A number, or an arithmetic expression in braces over the subcircuit's parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id in parameters:
            return parameters[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise NetlistError(f"cannot evaluate {text!r}")

    try:
        return float(walk(ast.parse(text, mode="eval").body))
    except SyntaxError:
        raise NetlistError(f"cannot evaluate {text!r}") from None


def lines(text):
    """Logical lines: continuations joined, comments and size notes dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """Each subcircuit's default parameters and its instance lines."""
    found = {}
    current = None
    for line in lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = found[words[1]] = {"parameters": {k: float(v) for k, v in defaults.items()}, "instances": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current["instances"].append(words)
    return found


def instance(words, parameters):
    """The cell name and the named values of one instance line."""
    named = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    cell = [word for word in words[1:] if "=" not in word][-1]
    return cell, {key: evaluate(value, parameters) for key, value in named.items()}


def area(name, cells):
    """MIM area in um2 of one instance of a subcircuit, its own subcircuits included."""
    if name not in cells:
        raise NetlistError(f"no subcircuit {name}")
    total = 0.0
    parameters = cells[name]["parameters"]
    for words in cells[name]["instances"]:
        cell, values = instance(words, parameters)
        if cell == MIM:
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{words[0]} in {name} has no w or l")
            total += values["w"] * values["l"] * values.get("m", 1.0)
        elif cell in cells:
            if "m" in values:
                raise NetlistError(f"{words[0]} in {name} puts m= on an own subcircuit")
            total += area(cell, cells)
    return total


def read(folder):
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        cells |= subcircuits(path.read_text())
    return cells


def report(cells):
    blocks = {block: area(block, cells) for block in COLUMN_BLOCKS}
    return {
        "column_um2": sum(blocks.values()),
        **{f"{block}_um2": value for block, value in blocks.items()},
        "pixel_um2": area("pixel", cells),
        "array_bias_um2": area("array_bias", cells),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", default=ROOT / "spice", help="folder of the block netlists")
    arguments = parser.parse_args()
    for name, value in report(read(arguments.spice)).items():
        print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    main()
