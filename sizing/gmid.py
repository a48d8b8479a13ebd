"""Look-ups in the gm/ID tables: sizes from a chosen gm/ID, length and current."""

import numpy as np

from kit import ROOT
from tables import DEVICES, WIDTH, generate


class Device:
    def __init__(self, name, corner="tt"):
        path = ROOT / "build" / "tables" / corner / f"{name}.csv"
        if not path.exists():
            generate(corner, [name])
        self.name = name
        self.data = np.genfromtxt(path, delimiter=",", names=True)

    def _curve(self, length):
        rows = self.data[np.isclose(self.data["l"], length)]
        if not len(rows):
            raise KeyError(f"{self.name} has no table at l = {length} um; lengths: {DEVICES[self.name][1]}")
        rows = rows[rows["id"] > 1e-12]
        return rows

    def at_gmid(self, length, gmid):
        """Quantities for W = 1 um at the given gm/ID (1/V): id, vgs, gm/gds, ft."""
        rows = self._curve(length)
        ratio = rows["gm"] / rows["id"]
        order = np.argsort(ratio)
        pick = lambda column: float(np.interp(gmid, ratio[order], column[order]))
        return {
            "id_per_um": pick(rows["id"]) / WIDTH,
            "vgs": pick(rows["vgs"]),
            "gain": pick(rows["gm"] / np.maximum(rows["gds"], 1e-30)),
            "ft_hz": pick(rows["gm"] / (2 * np.pi * np.maximum(rows["cgg"], 1e-30))),
            "cgg_per_um": pick(rows["cgg"]) / WIDTH,
        }

    def width(self, length, gmid, current):
        """Width in um that carries this current at this gm/ID."""
        return current / self.at_gmid(length, gmid)["id_per_um"]
