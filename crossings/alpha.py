# Alpha-power-law fits

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import sweep, tablecheck

# Fit points: strong inversion, at least this far above the extracted threshold
OVERDRIVE = 0.2

# Whole-region residuals: every point this far above the extracted threshold
WHOLE_OVERDRIVE = 0.1

# Drain voltage of the threshold extraction
LINEAR_VDS = 0.05

# Drain voltage of the linear-region comparison with ngspice
LINEAR_CHECK_VDS = 0.1

# Fewest gate voltages and points of a fit
ROWS = 4
POINTS = 10

# Aim of a fit: RMS over the fitted points and on-current error against ngspice
RMS_AIM = 0.05
ON_CURRENT_AIM = 0.05


class FitError(Exception):
    """A fit that can't be made from its table."""


@dataclass
class Fit:
    vth: float
    alpha: float
    pc: float
    pv: float
    clm: float
    knee: float
    extracted: float = 0.0
    points: int = 0
    rms: float = 0.0
    worst: float = 0.0
    whole_points: int = 0
    whole_rms: float = 0.0
    whole_worst: float = 0.0

    def current(self, vgs, vds):
        """Drain current magnitude at gate and drain voltage magnitudes."""
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        overdrive = np.maximum(vgs - self.vth, 0.0)
        saturation = self.pc * overdrive ** self.alpha * (1 + self.clm * vds)
        saturated = self.pv * overdrive ** self.knee
        ratio = np.divide(vds, saturated, out=np.ones_like(overdrive), where=saturated > 0)
        return np.where(ratio < 1, saturation * (2 - ratio) * ratio, saturation)


def model(parameters, vgs, vds):
    vth, alpha_, log_pc, pv, clm, knee = parameters
    return Fit(vth, alpha_, np.exp(log_pc), pv, clm, knee).current(vgs, vds)


def residuals(fit, gate, drain, current, selection):
    """Count, RMS and worst of the relative residuals over the selected points."""
    if not selection.any():
        return 0, float("nan"), float("nan")
    relative = fit.current(gate[selection], drain[selection]) / current[selection] - 1
    return (int(selection.sum()), float(np.sqrt(np.mean(relative ** 2))),
            float(np.max(np.abs(relative))))


def linear_threshold(vgs, vds, current, label="table"):
    """Threshold by extrapolation in the linear region at the steepest transconductance.

    The current is taken at the drain voltage nearest 50 mV, and the tangent's gate
    intercept less half that drain voltage is the threshold.
    """
    forward = np.flatnonzero(vds > 0)
    if forward.size == 0:
        raise FitError(f"{label}: no forward drain voltage")
    column = int(forward[np.argmin(np.abs(vds[forward] - LINEAR_VDS))])
    slope = np.gradient(current[:, column], vgs)
    steepest = int(np.argmax(slope))
    if not slope[steepest] > 0:
        raise FitError(f"{label}: the current at Vds = {vds[column]:g} V does not rise with Vgs")
    found = float(vgs[steepest] - current[steepest, column] / slope[steepest] - vds[column] / 2)
    if not vgs[0] <= found <= vgs[-1]:
        raise FitError(f"{label}: the extrapolated threshold {found:.4g} V lies outside the "
                       f"gate axis, so the current at Vds = {vds[column]:g} V does not rise "
                       f"with Vgs")
    return found


def fit_slice(vgs, vds, current, vdd, label="table"):
    """Fit the alpha-power law with channel-length modulation to a Vbs = 0 slice.

    vgs and vds are magnitudes along the axes of current[gate, drain]. The fit uses
    every point in strong inversion, 0 < Vds <= VDD and Vth + 0.2 V <= Vgs <= VDD,
    with Vth extracted from the table apart from the fit, and the residuals are also
    taken from Vth + 0.1 V.
    """
    gate, drain = np.meshgrid(vgs, vds, indexing="ij")
    inside = (drain > 0) & (drain <= vdd + 1e-9) & (gate <= vdd + 1e-9) & (current > 0)
    if not inside.any():
        raise FitError(f"{label}: no forward points up to {vdd} V")

    # Choose the points from the extracted threshold
    extracted = linear_threshold(vgs, vds, current, label)
    selection = inside & (gate >= extracted + OVERDRIVE)
    rows = int(np.count_nonzero(selection.any(axis=1)))
    if rows < ROWS or selection.sum() < POINTS:
        raise FitError(f"{label}: {rows} gate voltages and {int(selection.sum())} points lie "
                       f"above Vth + {OVERDRIVE} V = {extracted + OVERDRIVE:.3f} V, under the "
                       f"{ROWS} and {POINTS} a fit needs")

    # Fit all six parameters on relative residuals
    column = np.argmin(np.abs(vds - vdd))
    start = np.array([extracted, 1.3, np.log(max(current[:, column].max(), 1e-12)), 0.5, 0.05,
                      0.65])
    bounds = ([-1.0, 0.5, np.log(1e-12), 1e-3, -0.5, 0.1], [vdd, 3.0, np.log(10.0), 10.0, 2.0,
                                                           2.0])
    start = np.clip(start, np.array(bounds[0]) + 1e-6, np.array(bounds[1]) - 1e-6)
    x, y, measured = gate[selection], drain[selection], current[selection]
    result = least_squares(lambda p: model(p, x, y) / measured - 1, start, bounds=bounds,
                           x_scale="jac", max_nfev=4000)
    if not result.success:
        raise FitError(f"{label}: least_squares stopped: {result.message}")

    fit = Fit(*(float(value) for value in result.x[:2]), float(np.exp(result.x[2])),
              *(float(value) for value in result.x[3:]), extracted=extracted)
    fit.points, fit.rms, fit.worst = residuals(fit, gate, drain, current, selection)
    whole = inside & (gate >= extracted + WHOLE_OVERDRIVE)
    fit.whole_points, fit.whole_rms, fit.whole_worst = residuals(fit, gate, drain, current,
                                                                 whole)
    return fit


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


def fit_kit(kit, table_sets, build, log=print):
    """Fits of every reference geometry of the given sets, loaded whole by sweep.load_set.

    Each set must hold the tables of its reference geometries in memory.
    """
    rows = []
    extrapolated = {(c.process, c.temperature): c.extrapolated for c in kit.corners.values()}
    for table_set in table_sets:
        sweep_set = table_set.sweep_set
        vdd = sweep.set_vdd(kit, sweep_set)
        references = [geometry for geometry in table_set.geometries if geometry.reference]
        direct = direct_currents(kit, sweep_set, references, build)
        for geometry, currents in zip(references, direct):
            fit = fit_table(table_set.tables[geometry.name], vdd)
            rows.append((sweep_set, geometry, vdd, fit,
                         extrapolated[(sweep_set.process, sweep_set.temperature)], currents))
            log(f"  {sweep_set.name} {geometry.model}: Vth {fit.vth:.3f} V, alpha "
                f"{fit.alpha:.3f}, lambda {fit.clm:.3f}, RMS {100 * fit.rms:.2f}%, worst "
                f"{100 * fit.worst:.2f}%, on-current {1e6 * float(fit.current(vdd, vdd)):.1f} "
                f"against {1e6 * currents['on']:.1f} uA")
    return rows


def comparison_points(vdd):
    """Bias magnitudes (Vgs, Vds) of the ngspice comparison: on-current and linear region."""
    return {"on": (vdd, vdd), "linear": (vdd, LINEAR_CHECK_VDS)}


def direct_currents(kit, sweep_set, geometries_list, build):
    """Drain current magnitudes of each geometry at the check points, by ngspice .op.

    Each entry maps a point name of comparison_points to its current. Vbs is 0.
    """
    vdd = sweep.set_vdd(kit, sweep_set)
    plan = sweep.sweep_plan(kit)
    points = comparison_points(vdd)
    folder = Path(build) / "runs" / kit.name / f"fits_{sweep_set.name}"
    found = tablecheck.operating_points(
        kit, sweep_set, geometries_list, plan,
        np.array([[gate, drain, 0.0] for gate, drain in points.values()]), folder)
    return [{name: abs(found[number][(index, "id")]) for number, name in enumerate(points)}
            for index in range(1, len(geometries_list) + 1)]


def misses(fit, on_error):
    """What a fit misses of its aim, as short phrases."""
    found = []
    if not fit.rms <= RMS_AIM:
        found.append(f"RMS {100 * fit.rms:.2f}%")
    if not abs(on_error) <= ON_CURRENT_AIM:
        found.append(f"on-current {100 * on_error:+.2f}%")
    return found


def report_text(kit, rows, left_out, command):
    """rows: (set, geometry, VDD, fit, extrapolated, ngspice currents) of each fit."""
    lines = [f"# Alpha-power-law fits, {kit.name}", "",
             f"Generated by `{command}` from the device tables of `python -m crossings sweep`. "
             "Do not edit.", ""]
    missed = []
    body = ["| device | set | T (C) | VDD (V) | Vth, extracted (V) | Vth (V) | alpha | "
            "Pc (uA/V^alpha) | Pv (V^(1-m)) | m | lambda (1/V) | points | RMS (%) | "
            "worst (%) | whole-region points | whole-region RMS (%) | whole-region worst (%) | "
            "on-current, fit (uA) | on-current, ngspice (uA) | on-current error (%) | "
            f"error at Vds = {LINEAR_CHECK_VDS:g} V (%) | note |",
            "|" + "---|" * 22]
    for sweep_set, geometry, vdd, fit, extrapolated, direct in rows:
        points = comparison_points(vdd)
        found = {name: float(fit.current(*points[name])) for name in points}
        on_error = found["on"] / direct["on"] - 1
        linear_error = found["linear"] / direct["linear"] - 1
        notes = misses(fit, on_error)
        if notes:
            missed.append(f"{geometry.model} at {sweep_set.name} ({', '.join(notes)})")
        if extrapolated:
            notes.append("extrapolated")
        body.append(f"| {geometry.model} | {sweep_set.name} | {sweep_set.temperature:g} | "
                    f"{vdd:g} | {fit.extracted:.4f} | {fit.vth:.4f} | {fit.alpha:.4f} | "
                    f"{1e6 * fit.pc:.2f} | {fit.pv:.4f} | {fit.knee:.4f} | {fit.clm:.4f} | "
                    f"{fit.points} | {100 * fit.rms:.2f} | {100 * fit.worst:.2f} | "
                    f"{fit.whole_points} | {100 * fit.whole_rms:.2f} | "
                    f"{100 * fit.whole_worst:.2f} | {1e6 * found['on']:.2f} | "
                    f"{1e6 * direct['on']:.2f} | {100 * on_error:+.2f} | "
                    f"{100 * linear_error:+.2f} | {'; '.join(notes)} |")
    aim = (f"RMS of at most {100 * RMS_AIM:g}% over the fitted points and an on-current "
           f"within {100 * ON_CURRENT_AIM:g}% of ngspice")
    if missed:
        lines += [f"{len(missed)} of {len(rows)} fits miss the aim ({aim}): "
                  f"{'; '.join(missed)}.", ""]
    else:
        lines += [f"All {len(rows)} fits meet the aim ({aim}).", ""]
    lines += ["Each reference geometry (W = 1 um at the cell channel length) is fitted with "
              "`scipy.optimize.least_squares` to its Vbs = 0 drain current, on every grid "
              f"point in strong inversion, with 0 < |Vds| <= VDD and Vth + {OVERDRIVE} V <= "
              "|Vgs| <= VDD, where VDD is the supply of the set's corners. That Vth is "
              "extracted from the table apart from the fit, by extrapolating the drain current "
              f"at the grid's drain voltage nearest {1e3 * LINEAR_VDS:g} mV from its steepest "
              "slope to zero and taking half that drain voltage off. The law of Sakurai "
              "and Newton is taken in its n-th power form, with its own exponent m of the "
              "saturation voltage and a channel-length modulation factor, Id,sat = "
              "Pc (Vgs - Vth)^alpha (1 + lambda Vds) and Vd,sat = Pv (Vgs - Vth)^m, "
              "with Id = Id,sat (2 - Vds/Vd,sat) Vds/Vd,sat below Vd,sat. The fit minimises "
              "the residuals relative to the table current. The whole-region columns give the "
              f"same fit's residuals over every point from the extracted Vth + "
              f"{WHOLE_OVERDRIVE} V, where the law, which has no subthreshold region, is not "
              "meant to hold. The fit's current is compared with an ngspice operating point "
              "of the same device at |Vgs| = VDD and Vbs = 0, at |Vds| = VDD (the on-current) "
              f"and at |Vds| = {LINEAR_CHECK_VDS:g} V, where the saturation voltage and its "
              "exponent set it.", ""]
    lines += body + [""]
    if left_out:
        lines += [f"Sets left out of this report, which was asked for some sets only: "
                  f"{', '.join(left_out)}.", ""]
    lines += ["The -55 C sets lie below the temperatures of the shipped Liberty headers, so "
              "their rows are marked as extrapolated.", ""]
    return "\n".join(lines)
