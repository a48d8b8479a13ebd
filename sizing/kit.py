"""Model headers for the SKY130 corners of the column, read from the locked limits."""

import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "column.limits.toml"


def corners():
    with open(LIMITS, "rb") as stream:
        table = tomllib.load(stream)
    return {entry["name"]: entry for entry in table["corner"]}


def _section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise KeyError(f"no section {name} in {path}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(name, mismatch=False):
    """Model includes, temperature and supplies of one named corner."""
    corner = corners()[name]
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = list(_section(library, corner["process"] + ("_mm" if mismatch else "")))
    passive = corner.get("res", "typ")
    if passive != "typ":
        # the kit pairs passive corners with typical devices only
        text = "\n".join(lines).replace("res_nom", f"res_{corner['res']}").replace("cap_nom", f"cap_{corner['cap']}")
        lines = text.replace("res_typical__cap_typical", f"res_{corner['res']}__cap_{corner['cap']}").split("\n")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import sys
    sys.stdout.write(header(sys.argv[1] if len(sys.argv) > 1 else "tt"))
