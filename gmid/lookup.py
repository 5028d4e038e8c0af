"""Look-ups in the gm/ID tables that gmid/sweep.py writes."""

import csv
import functools
import os

TABLES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables")


@functools.lru_cache(maxsize=None)
def table(device, corner="tt"):
    path = os.path.join(TABLES, "{}_{}.csv".format(device, corner))
    if not os.path.exists(path):
        raise FileNotFoundError("{} is missing: run make gmid".format(path))
    with open(path) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(rows)]


def _curve(device, length_um, vds, corner):
    rows = [r for r in table(device, corner) if abs(r["l_um"] - length_um) < 1e-9 and abs(r["vds"] - vds) < 1e-9]
    if not rows:
        lengths = sorted({r["l_um"] for r in table(device, corner)})
        drains = sorted({r["vds"] for r in table(device, corner)})
        raise ValueError("no curve at L {} um, VDS {} V (tables hold L {} and VDS {})".format(
            length_um, vds, lengths, drains))
    return rows


def at_gm_id(device, gm_id, length_um, vds=0.8, corner="tt"):
    """Interpolate every column at a gm/ID, on the strong-inversion side of the curve."""
    rows = _curve(device, length_um, vds, corner)
    rows = [r for r in rows if r["gm_id"] > 0]
    for low, high in zip(rows, rows[1:]):
        if (low["gm_id"] - gm_id) * (high["gm_id"] - gm_id) <= 0 and low["gm_id"] != high["gm_id"]:
            share = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise ValueError("gm/ID {} is outside the {} curve at L {} um".format(gm_id, device, length_um))


def width_for(device, current, gm_id, length_um, vds=0.8, corner="tt"):
    """Width in um that carries current (A) at gm/ID and L."""
    point = at_gm_id(device, gm_id, length_um, vds, corner)
    return current / point["id_w"]
