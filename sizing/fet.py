"""Look-ups in the swept FinFET tables (per fin, L = 20 nm)."""

import csv
import math
from functools import lru_cache
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"

# junction geometry of one fin: 27 nm fin pitch by 34 nm of diffusion between gates
FIN_PITCH = 27e-9
DIFFUSION = 34e-9


@lru_cache(maxsize=None)
def table(corner):
    rows = {}
    with open(TABLES / f"fet_{corner}.csv") as handle:
        lines = (line for line in handle if not line.startswith("#"))
        for row in csv.DictReader(lines):
            key = (row["device"], float(row["vds"]))
            rows.setdefault(key, []).append({name: float(value) for name, value in row.items() if name != "device"})
    return rows


def curve(device, corner="tt", vds=0.35):
    return table(corner)[(device, vds)]


def _interpolate(points, name, value, wanted):
    ordered = sorted(points, key=lambda point: point[name])
    for low, high in zip(ordered, ordered[1:]):
        if low[name] <= value <= high[name]:
            share = (value - low[name]) / (high[name] - low[name]) if high[name] != low[name] else 0.0
            return {key: low[key] + share * (high[key] - low[key]) for key in wanted}
    raise ValueError(f"{name} = {value:g} lies outside the swept range")


def at_vgs(device, vgs, corner="tt", vds=0.35):
    """Current, gm, gds and cgg per fin at one gate voltage."""
    return _interpolate(curve(device, corner, vds), "vgs", vgs, ("vgs", "id_per_fin", "gm_per_fin", "gds_per_fin", "cgg_per_fin"))


def at_gm_id(device, gm_id, corner="tt", vds=0.35):
    """The bias point of one fin at a given gm/ID, taken on the strong-inversion side of the peak."""
    points = [dict(point, gm_id=point["gm_per_fin"] / point["id_per_fin"]) for point in curve(device, corner, vds)
              if point["id_per_fin"] > 1e-10]
    peak = max(range(len(points)), key=lambda index: points[index]["gm_id"])
    return _interpolate(points[peak:], "gm_id", gm_id, ("vgs", "id_per_fin", "gm_per_fin", "gds_per_fin", "cgg_per_fin"))


def fins_for(device, current, gm_id, corner="tt", vds=0.35):
    """Fins that carry the current at the given gm/ID, rounded up."""
    return max(1, math.ceil(current / at_gm_id(device, gm_id, corner, vds)["id_per_fin"] - 1e-9))


def junctions(nfin):
    """Source and drain junction area (m^2) and perimeter (m) of a device of nfin fins.

    The perimeter leaves out the edge under the gate, which BSIM-CMG counts in its own overlap.
    """
    area = nfin * FIN_PITCH * DIFFUSION
    perimeter = nfin * FIN_PITCH + 2 * DIFFUSION
    return area, perimeter


def junction_text(nfin):
    area, perimeter = junctions(nfin)
    return f"asej={area:.3g} adej={area:.3g} psej={perimeter:.3g} pdej={perimeter:.3g}"


def fo4_ps(corner="tt", flavour="rvt"):
    with open(TABLES / "delay.csv") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if row["corner"] == corner and row["flavour"] == flavour:
                return (float(row["fo4_fall_ps"]) + float(row["fo4_rise_ps"])) / 2
    raise KeyError(f"no delay for {flavour} at {corner}")
