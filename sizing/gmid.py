"""Look-ups in the tables that sizing/tables.py writes."""
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"


@lru_cache(maxsize=None)
def _load(name: str) -> tuple[list[str], np.ndarray]:
    path = TABLES / name
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run `make tables`")
    lines = [ln for ln in path.read_text().splitlines() if not ln.startswith("#")]
    columns = lines[0].split(",")
    data = np.array([[float(v) for v in ln.split(",")] for ln in lines[1:]])
    return columns, data


def device(name: str, length: float, gm_id: float) -> dict:
    """Operating point of `name` at channel length `length` (um) and the given gm/ID (1/V).

    Values are interpolated on the strong-inversion side of the curve, so a gm/ID
    above the weak-inversion plateau is refused.
    """
    columns, data = _load(f"gmid_{name}.csv")
    rows = data[np.isclose(data[:, 0], length)]
    if rows.size == 0:
        raise ValueError(f"no table for {name} at L = {length} um")
    col = {c: i for i, c in enumerate(columns)}
    rows = rows[np.argmax(rows[:, col["gm_id"]]):]
    gmid = rows[:, col["gm_id"]]
    order = np.argsort(gmid)
    if not gmid.min() <= gm_id <= gmid.max():
        raise ValueError(f"gm/ID {gm_id} outside {gmid.min():.1f}..{gmid.max():.1f} for {name}")
    result = {}
    for key in ("vgs", "vth", "id_per_um", "gm_gds", "ft_hz", "cgg_per_um"):
        result[key] = float(np.interp(gm_id, gmid[order], rows[order, col[key]]))
    return result


def width_for(name: str, length: float, gm_id: float, current: float) -> float:
    """Width in um that carries `current` (A) at the given gm/ID."""
    return current / device(name, length, gm_id)["id_per_um"]


def switch_ron_um(name: str, vdd: float, vin: float) -> float:
    """On-resistance times width (ohm um) of a minimum-length switch."""
    _, data = _load(f"switch_{name}.csv")
    rows = data[np.isclose(data[:, 0], vdd)]
    if rows.size == 0:
        raise ValueError(f"no switch table at {vdd} V")
    return float(np.interp(vin, rows[:, 1], rows[:, 2]))
