"""Extracted wiring capacitance from one net of a drawn cell to other nets.

python3 -m measure.couplings CELL NET NAME=NET[,NET...] ...  reads the cell's subcircuit in the netlist that
$SIGNOFF_NETLIST names and prints, for each group, the largest coupling to one of its nets as NET_NAME_ff,
each net of a group of several as NET_OTHER_ff, and the net's whole wiring capacitance as NET_total_ff.
NAME=A-B/K prints |C(NET, A) - C(NET, B) / K| as NET_NAME_ff: the coupling to A that K units on B do not
match, where A and B are plates of unit capacitors in the ratio 1 : K and every unit carries its own share.
"""

import os
import re
import sys
from pathlib import Path

from .common import NUMBER, MeasureError, emit

CAPACITOR = re.compile(rf"^C\S*\s+(\S+)\s+(\S+)\s+({NUMBER})(?:\s+m\s*=\s*1)?\s*$", re.IGNORECASE)


def subcircuit(text, cell):
    """The header and lines of one subcircuit, with continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, found = True, True
            lines.append(line)
            continue
        if inside and words[:1] and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            lines.append(line)
    if not found:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    return lines


def couplings(lines, net):
    """Farads from net to every other net over the capacitor lines; any other C line is an error."""
    result = {}
    for line in lines:
        if not line[:1].upper() == "C":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise MeasureError(f"unread capacitor line: {line}")
        first, second, value = match[1], match[2], float(match[3])
        if value < 0:
            raise MeasureError(f"negative capacitance: {line}")
        if first.lower() == second.lower():
            continue
        if first.lower() == net.lower():
            result[second.lower()] = result.get(second.lower(), 0.0) + value
        elif second.lower() == net.lower():
            result[first.lower()] = result.get(first.lower(), 0.0) + value
    return result


def report(text, cell, net, groups):
    """Figures in fF: each group's largest coupling, each member of a group of several, and the total."""
    lines = subcircuit(text, cell)
    nets = {word.lower() for line in lines for word in line.split()[1:] if "=" not in word}
    found = couplings(lines[1:], net)
    if not found:
        raise MeasureError(f"{net} has no wiring capacitance in {cell}")
    figures = {}
    stem = net.lower()
    for name, members in groups:
        if isinstance(members, tuple):
            first, second, ratio = members
            for member in (first, second):
                if member.lower() not in nets:
                    raise MeasureError(f"no net {member} in {cell}")
            figures[f"{stem}_{name}_ff"] = abs(found.get(first.lower(), 0.0) - found.get(second.lower(), 0.0) / ratio) * 1e15
            continue
        for member in members:
            if member.lower() not in nets:
                raise MeasureError(f"no net {member} in {cell}")
        each = {member: found.get(member.lower(), 0.0) * 1e15 for member in members}
        figures[f"{stem}_{name}_ff"] = max(each.values())
        if len(members) > 1:
            for member, value in each.items():
                figures[f"{stem}_{member.lower()}_ff"] = value
    figures[f"{stem}_total_ff"] = sum(found.values()) * 1e15
    return figures


def parse_groups(arguments):
    groups = []
    for argument in arguments:
        name, _, members = argument.partition("=")
        if not name or not members:
            raise MeasureError(f"{argument}: write NAME=NET[,NET...] or NAME=A-B/K")
        balance = re.fullmatch(r"(\w+)-(\w+)/(\d+(?:\.\d+)?)", members)
        if balance:
            if float(balance[3]) <= 0:
                raise MeasureError(f"{argument}: the ratio must be positive")
            groups.append((name, (balance[1], balance[2], float(balance[3]))))
        else:
            groups.append((name, [member for member in members.split(",") if member]))
    if not groups:
        raise MeasureError("name at least one group")
    return groups


def main(arguments):
    if len(arguments) < 3:
        raise MeasureError("usage: CELL NET NAME=NET[,NET...] ...")
    cell, net = arguments[0], arguments[1]
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).exists():
        raise MeasureError("SIGNOFF_NETLIST names no netlist")
    for name, value in report(Path(path).read_text(errors="replace"), cell, net, parse_groups(arguments[2:])).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"couplings: {error}")
