# Alpha-power-law fits

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import files, sweep, tables

# Fit points: at least this far above the fitted threshold
OVERDRIVE = 0.1
ROUNDS = 10


class FitError(Exception):
    """A fit that can't be made from its table."""


@dataclass
class Fit:
    vth: float
    alpha: float
    pc: float
    pv: float
    points: int
    rms: float
    worst: float

    def current(self, vgs, vds):
        """Drain current magnitude at gate and drain voltage magnitudes."""
        overdrive = np.maximum(np.asarray(vgs, dtype=float) - self.vth, 0.0)
        saturation = self.pc * overdrive ** self.alpha
        knee = self.pv * overdrive ** (self.alpha / 2)
        ratio = np.divide(vds, knee, out=np.ones_like(overdrive), where=knee > 0)
        return np.where(ratio < 1, saturation * (2 - ratio) * ratio, saturation)


def model(parameters, vgs, vds):
    vth, alpha, log_pc, pv = parameters
    return Fit(vth, alpha, np.exp(log_pc), pv, 0, 0, 0).current(vgs, vds)


def fit_slice(vgs, vds, current, vdd, label="table"):
    """Fit the alpha-power law to a Vbs = 0 slice of drain current magnitudes.

    vgs and vds are magnitudes along the axes of current[gate, drain]. The fit uses
    every point with 0 < Vds <= VDD and Vth + 0.1 V <= Vgs <= VDD.
    """
    gate, drain = np.meshgrid(vgs, vds, indexing="ij")
    inside = (drain > 0) & (drain <= vdd + 1e-9) & (gate <= vdd + 1e-9) & (current > 0)
    if not inside.any():
        raise FitError(f"{label}: no forward points up to {vdd} V")

    # Start from the gate voltage of the steepest square-root current at VDD
    column = np.argmin(np.abs(vds - vdd))
    root = np.sqrt(np.maximum(current[:, column], 0))
    steepest = int(np.argmax(np.gradient(root, vgs)))
    vth = float(vgs[steepest] - root[steepest] / np.gradient(root, vgs)[steepest])
    start = np.array([vth, 1.3, np.log(max(current[:, column].max(), 1e-12)), 0.5])
    bounds = ([-1.0, 0.5, np.log(1e-12), 1e-3], [vdd, 3.0, np.log(10.0), 10.0])
    start = np.clip(start, np.array(bounds[0]) + 1e-6, np.array(bounds[1]) - 1e-6)

    # Refit until the points above the fitted threshold stop changing
    chosen = None
    for _ in range(ROUNDS):
        selection = inside & (gate >= start[0] + OVERDRIVE)
        if selection.sum() < 8:
            raise FitError(f"{label}: under 8 points above Vth + {OVERDRIVE} V")
        if chosen is not None and np.array_equal(selection, chosen):
            break
        chosen = selection
        x, y, measured = gate[selection], drain[selection], current[selection]
        result = least_squares(lambda p: model(p, x, y) / measured - 1, start, bounds=bounds,
                               x_scale="jac", max_nfev=2000)
        if not result.success:
            raise FitError(f"{label}: least_squares stopped: {result.message}")
        start = result.x
    else:
        raise FitError(f"{label}: the fit points still changed after {ROUNDS} rounds")

    residual = model(start, x, y) / measured - 1
    return Fit(float(start[0]), float(start[1]), float(np.exp(start[2])), float(start[3]),
               int(selection.sum()), float(np.sqrt(np.mean(residual ** 2))),
               float(np.max(np.abs(residual))))


def fit_table(table, vdd):
    """Fit one table at Vbs = 0, on voltage and current magnitudes."""
    sign = 1.0 if table.meta["polarity"] == "n" else -1.0
    vgs_axis, vds_axis, vbs_axis = table.axes
    zero = np.flatnonzero(np.abs(vbs_axis) < 1e-9)
    if zero.size != 1:
        raise FitError(f"{table.path}: Vbs = 0 is not a grid value")
    current = sign * table.arrays["id"][:, :, zero[0]]
    gate, drain = sign * vgs_axis, sign * vds_axis
    order_gate, order_drain = np.argsort(gate), np.argsort(drain)
    return fit_slice(gate[order_gate], drain[order_drain],
                     current[np.ix_(order_gate, order_drain)], vdd, str(table.path))


def fit_kit(kit, build, log=print):
    """Fits of every reference geometry in every built set of a kit."""
    rows, missing = [], []
    extrapolated = {(c.process, c.temperature): c.extrapolated for c in kit.corners.values()}
    for sweep_set in sweep.sweep_sets(kit):
        folder = tables.table_folder(build, kit.name, sweep_set.name)
        if not (folder / "sweep.json").is_file():
            missing.append(sweep_set.name)
            continue
        vdd = sweep.set_vdd(kit, sweep_set)
        for geometry in sweep.geometries(kit):
            if not geometry.reference:
                continue
            table = tables.read_table(folder / f"{geometry.name}.npz", kit.name,
                                      sweep_set.process, sweep_set.temperature)
            fit = fit_table(table, vdd)
            rows.append((sweep_set, geometry, vdd, fit,
                         extrapolated[(sweep_set.process, sweep_set.temperature)]))
            log(f"  {sweep_set.name} {geometry.model}: Vth {fit.vth:.3f} V, alpha "
                f"{fit.alpha:.3f}, RMS {100 * fit.rms:.2f}%, worst {100 * fit.worst:.2f}%")
    return rows, missing


def write_report(path, kit, rows, missing, command):
    lines = [f"# Alpha-power-law fits, {kit.name}", "",
             f"Generated by `{command}` from the device tables of `python -m crossings sweep`. "
             "Do not edit.", "",
             "Each reference geometry (W = 1 um at the cell channel length) is fitted with "
             "`scipy.optimize.least_squares` to its Vbs = 0 drain current, on every grid point "
             f"with 0 < |Vds| <= VDD and Vth + {OVERDRIVE} V <= |Vgs| <= VDD, where VDD is the "
             "supply of the set's corners. The fit minimises the residuals relative to the "
             "table current, so the points near threshold weigh as much as the drive "
             "region, and the model has no channel-length modulation. Id,sat = "
             "Pc (Vgs - Vth)^alpha and Vd,sat = Pv (Vgs - Vth)^(alpha/2).", "",
             "| device | set | T (C) | VDD (V) | Vth (V) | alpha | Pc (uA/V^alpha) | Pv "
             "(V^(1-alpha/2)) | points | RMS (%) | worst (%) | note |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for sweep_set, geometry, vdd, fit, extrapolated in rows:
        note = "extrapolated" if extrapolated else ""
        lines.append(f"| {geometry.model} | {sweep_set.name} | {sweep_set.temperature:g} | "
                     f"{vdd:g} | {fit.vth:.4f} | {fit.alpha:.4f} | {1e6 * fit.pc:.2f} | "
                     f"{fit.pv:.4f} | {fit.points} | {100 * fit.rms:.2f} | "
                     f"{100 * fit.worst:.2f} | {note} |")
    lines.append("")
    if missing:
        lines += [f"Sets not built when this report was made: {', '.join(missing)}.", ""]
    lines += ["The -55 C sets lie below the temperatures of the shipped Liberty headers, so "
              "their rows are marked as extrapolated.", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    files.write_text(path, "\n".join(lines))
