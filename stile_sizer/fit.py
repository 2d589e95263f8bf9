import concurrent.futures
import json
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from . import tables
from .files import write_atomic

BOLTZMANN_OVER_Q = 8.617333262e-5
K_PER_SQUARE = 1e-7
BOUND_DECADES = 1.0
WEAK_INVERSION = 0.2
MISMATCH_ROOM = 0.1

# Channel currents under these are not fitted. On SKY130 the floor is 100 times abstol. On SG13G2 the tables
# run at abstol 1e-13, yet agree with operating points at 1000 times lower floors to 0.1% above 1e-14 A and
# drift by tens of percent below it.
FLOORS = {"sky130": 1e-17, "ihp-sg13g2": 1e-14}
PARASITIC_SHARE = 0.1
MINIMUM_POINTS = 20
LOWER = (-1.0, 0.0, 0.05, 1.0, -0.5)
UPPER = (2.0, 3.0, 3.0, 5.0, 0.5)


class FitError(RuntimeError):
    pass


class Fit(NamedTuple):
    w: float
    l: float
    k: float
    vt0: float
    gamma: float
    phi: float
    n0: float
    eta: float
    worst_decades: float
    worst_at: tuple
    points: int
    off_state: bool


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def law(fit, vgs, vds, vsb, temp):
    """Natural log of K(1-exp(-Vds/vT))exp((Vgs-VT+eta*Vds)/(n*vT)), with VT and n following the body effect."""
    vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
    thermal = thermal_voltage(temp)
    root, root0 = np.sqrt(fit.phi + vsb), math.sqrt(fit.phi)
    threshold = fit.vt0 + fit.gamma * (root - root0)
    slope = 1 + (fit.n0 - 1) * root0 / root
    with np.errstate(divide="ignore"):
        drain_term = np.log(-np.expm1(-vds / thermal))
    return math.log(fit.k) + drain_term + (vgs - threshold + fit.eta * vds) / (slope * thermal)


def constants(fit, temp):
    """(log K, VT0, gamma, phi, sqrt(phi), (n0 - 1) sqrt(phi), eta, vT) of a fit at a temperature, the numbers
    that law_terms takes, for one device or as arrays with one for each point."""
    root0 = math.sqrt(fit.phi)
    return math.log(fit.k), fit.vt0, fit.gamma, fit.phi, root0, (fit.n0 - 1) * root0, fit.eta, thermal_voltage(temp)


def law_terms(numbers, vgs, vds, vsb, slopes=False):
    """(log of K exp((Vgs-VT+eta*Vds)/(n*vT)), 1-exp(-Vds/vT)), the two factors of the law, from the numbers of
    constants(). Where slopes is true, also the derivatives of the first by Vgs and by Vsb, and the derivative of
    K exp(...) (1-exp(-Vds/vT)) by Vds over K exp(...).

    The fit keeps law() as it is, since γ and φ of a long device are barely set by its fitted region, and the
    least-squares fit lands on other values of them when the law's arithmetic is merely reordered."""
    log_k, vt0, gamma, phi, root0, body, eta, thermal = numbers
    root = np.sqrt(phi + vsb)
    slope = 1 + body / root
    per_volt = 1 / (slope * thermal)
    exponent = (vgs - vt0 - gamma * (root - root0) + eta * vds) * per_volt
    drain_factor = -np.expm1(-vds / thermal)
    if not slopes:
        return log_k + exponent, drain_factor
    half = 0.5 / root
    per_body = exponent * body * half / (root * root * slope) - gamma * half * per_volt
    per_drain = eta * per_volt * drain_factor + (1 - drain_factor) / thermal
    return log_k + exponent, drain_factor, per_volt, per_body, per_drain


def floor(table):
    if table.kit not in FLOORS:
        raise FitError(f"{table.name}: no current floor is known for kit {table.kit!r}")
    return FLOORS[table.kit]


def channel(table):
    """[size, vsb, vds, vgs] channel current: the source current less the one at Vds = 0, where the channel carries
    nothing and the source terminal passes only its junction, gate and GIDL currents."""
    source = table.currents["source"]
    return -(source - source[:, :, :1, :])


def reliable(table):
    ich = channel(table)
    parasitic = np.abs(table.currents["source"][:, :, :1, :])
    return (ich >= floor(table)) & (ich >= PARASITIC_SHARE * parasitic)


def mesh(grid):
    vsb, vds, vgs = np.meshgrid(grid.vsb, grid.vds, grid.vgs, indexing="ij")
    return vgs, vds, vsb


def threshold(table, index):
    """Vgs at which the channel passes K at the largest Vds, for each Vsb. A row that stays below K is
    extrapolated from its last two points, which lie in moderate inversion."""
    ich = channel(table)[index, :, -1, :]
    target = math.log(K_PER_SQUARE * table.w[index] / table.l[index])
    vgs = np.array(table.grid.vgs)
    found = []
    for vsb, row in zip(table.grid.vsb, ich):
        logarithm = np.log(row.clip(min=1e-300))
        above = np.flatnonzero(logarithm >= target)
        if above.size and above[0] == 0:
            raise FitError(f"{table.name}: W {table.w[index]:g} L {table.l[index]:g} um passes "
                           f"{math.exp(target):.3g} A already at Vgs {vgs[0]:g} V, Vsb {vsb:g} V")
        upper = above[0] if above.size else len(vgs) - 1
        low, high = logarithm[upper - 1], logarithm[upper]
        if high <= low:
            raise FitError(f"{table.name}: W {table.w[index]:g} L {table.l[index]:g} um has a channel current "
                           f"that does not rise with Vgs near {vgs[upper]:g} V at Vsb {vsb:g} V")
        found.append(vgs[upper - 1] + (target - low) / (high - low) * (vgs[upper] - vgs[upper - 1]))
    return np.array(found)


def region(table, index, off_state=True, thresholds=None):
    """Subthreshold points that the table holds above its floor and that a cell's terminals allow, with the gate
    within the mismatch room of the off state, or anywhere in weak inversion when off_state is false."""
    vgs, vds, vsb = mesh(table.grid)
    allowed = (vds > 0) & (vgs >= -(vsb + MISMATCH_ROOM) - 1e-9) & (vds + vsb <= table.vdd + 1e-9)
    thresholds = threshold(table, index) if thresholds is None else thresholds
    top = thresholds[:, None, None] - WEAK_INVERSION
    if off_state:
        top = np.minimum(top, MISMATCH_ROOM)
    return allowed & (vgs <= top + 1e-9) & reliable(table)[index]


def fit_size(table, index):
    w, l = float(table.w[index]), float(table.l[index])
    where = f"{table.name} W {w:g} L {l:g} um"

    # A size whose off-state current stays under the floor is fitted over weak inversion, so that the law
    # still carries its current below the floor.
    thresholds = threshold(table, index)
    off_state = True
    mask = region(table, index, thresholds=thresholds)
    if mask.sum() < MINIMUM_POINTS:
        off_state = False
        mask = region(table, index, off_state=False, thresholds=thresholds)
    points = int(mask.sum())
    if points < MINIMUM_POINTS:
        raise FitError(f"{where}: {points} subthreshold points above the floor, the fit needs {MINIMUM_POINTS}")
    vgs, vds, vsb = (axis[mask] for axis in mesh(table.grid))
    target = np.log(channel(table)[index][mask])
    k = K_PER_SQUARE * w / l

    def residual(values):
        return law(Fit(w, l, k, *values, 0.0, (), 0, off_state), vgs, vds, vsb, table.temp) - target

    start = (float(thresholds[0]), 0.4, 0.8, 1.4, 0.05)
    start = tuple(min(max(value, low + 1e-6), high - 1e-6) for value, low, high in zip(start, LOWER, UPPER))
    solved = least_squares(residual, start, bounds=(LOWER, UPPER), x_scale=(0.1, 0.1, 0.1, 0.1, 0.01))
    if not solved.success:
        raise FitError(f"{where}: the fit did not converge: {solved.message}")
    errors = np.abs(solved.fun) / math.log(10)
    worst = int(np.argmax(errors))
    return Fit(w, l, k, *(float(value) for value in solved.x), float(errors[worst]),
               (float(vgs[worst]), float(vds[worst]), float(vsb[worst])), points, off_state)


def fit_path(table_path):
    table_path = Path(table_path)
    return table_path.with_name(table_path.stem + ".fit.json")


def fit_table(table):
    return [fit_size(table, index) for index in range(table.w.size)]


def save(table, fits, path):
    data = {"kit": table.kit, "device": table.device, "corner": table.corner, "table_key": table.key,
            "bound_decades": BOUND_DECADES, "fits": [fit._asdict() for fit in fits]}
    write_atomic(path, json.dumps(data, indent=1) + "\n")


def load(table, path=None):
    path = Path(path or fit_path(table.path))
    try:
        data = json.loads(path.read_text())
        if data["table_key"] != table.key:
            raise FitError(f"{path}: fitted to another table than {table.path}; run `stile-sizer fit`")
        fits = [Fit(**{**item, "worst_at": tuple(item["worst_at"])}) for item in data["fits"]]
    except FileNotFoundError:
        raise FitError(f"{path}: no fit; `stile-sizer fit` writes it") from None
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise FitError(f"{path}: not a fit file: {error}") from None
    if [(fit.w, fit.l) for fit in fits] != table.sizes:
        raise FitError(f"{path}: holds other sizes than {table.path}")
    return fits


def worst_fit(fits):
    return max(fits, key=lambda fit: fit.worst_decades)


def over_bound(table, fits, bound=BOUND_DECADES):
    return [f"{table.name}: W {fit.w:g} L {fit.l:g} um fits to {fit.worst_decades:.3f} decades at "
            f"Vgs {fit.worst_at[0]:g} V, Vds {fit.worst_at[1]:g} V, Vsb {fit.worst_at[2]:g} V, over the bound of "
            f"{bound:g}" for fit in fits if fit.worst_decades > bound]


def fit_file(path):
    table = tables.load(path)
    fits = fit_table(table)
    save(table, fits, fit_path(path))
    return table, fits


def run(kit, folder=tables.TABLES, jobs=None, bound=BOUND_DECADES, echo=print):
    """Fit every table of the kit, write the fits beside the tables, print the report and fail over the bound."""
    paths = [tables.path_of(folder, kit, device, corner)
             for corner in tables.corners(kit) for device in kit.devices]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FitError("no table at " + ", ".join(missing) + "; run `stile-sizer tables` first")

    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(jobs or tables.cores(), len(paths)))) as pool:
        results = list(pool.map(fit_file, paths))

    rows, failures = [], []
    for table, fits in results:
        worst = worst_fit(fits)
        rows.append((table.device, table.corner, len(fits), worst))
        failures += over_bound(table, fits, bound)
    for line in report(kit, rows, bound):
        echo(line)
    if failures:
        raise FitError("\n".join(failures))
    return results


def report(kit, rows, bound=BOUND_DECADES):
    lines = [f"fit {kit.name}: worst error of the subthreshold law over the visited region, bound {bound:g} decades",
             "",
             "| device | corner | sizes | worst, decades | at W/L, um | at Vgs, Vds, Vsb, V |",
             "|---|---|---|---|---|---|"]
    for device, corner, count, worst in rows:
        at = ", ".join(f"{value:g}" for value in worst.worst_at)
        lines.append(f"| {device} | {corner} | {count} | {worst.worst_decades:.3f} | {worst.w:g}/{worst.l:g} | {at} |")
    return lines
