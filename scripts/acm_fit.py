"""ACM parameters n, ISQ and VT0 from the gm/ID sweep of benches/acm.sp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import crossing_time, read_table, worst  # noqa: E402

BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# W/L of every device in benches/acm.sp
SQUARES = 10.0

# label, column of acm.dat, sign of VT0
DEVICES = [
    ("nfet_lvt", "id_nfet_lvt", 1),
    ("pfet_lvt", "id_pfet_lvt", -1),
    ("nfet", "id_nfet", 1),
]

# points under ngspice's default abstol are not converged to reltol
CURRENT_FLOOR = 1e-12

# if = 3 at VGS = VT0 with the source on the bulk, where gm/ID is 2/3 of its weak-inversion value
THRESHOLD_LEVEL = 3.0
THRESHOLD_RATIO = 2 * (np.sqrt(1 + THRESHOLD_LEVEL) - 1) / THRESHOLD_LEVEL

# the plateau must be sampled below this inversion level, where gm/ID is within 0.1% of its limit
PLATEAU_LEVEL = 3e-3


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def inversion_level(vgs, n, vt0, phi_t):
    """Forward inversion level in saturation with VSB = 0, from the UICM relation.

    (VGS - VT0)/n = phi_t (sqrt(1 + if) - 2 + ln(sqrt(1 + if) - 1)), solved for
    q = sqrt(1 + if) - 1 by Newton steps on ln q.
    """
    target = (np.asarray(vgs, dtype=float) - vt0) / (n * phi_t) + 1
    log_q = np.where(target > 1, np.log(np.maximum(target, 1)), target - 1)
    for _ in range(60):
        q = np.exp(log_q)
        log_q = log_q - (q + log_q - target) / (q + 1)
    q = np.exp(log_q)
    return q * q + 2 * q


def acm_gm_over_id(level, n, phi_t):
    level = np.asarray(level, dtype=float)
    return 2 * (np.sqrt(1 + level) - 1) / (n * phi_t * level)


def fit(vgs, current, squares, phi_t):
    """n, ISQ (A per square) and VT0 (V) of one device, with the worst gm/ID misfit over 0.1 < if < 10."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape:
        raise ValueError("vgs and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ValueError("NaN or infinite sample")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("vgs must increase strictly")

    keep = current >= CURRENT_FLOOR
    vgs, current = vgs[keep], current[keep]
    if len(vgs) < 20:
        raise ValueError("fewer than 20 points above the current floor")

    # weak-inversion slope
    gm_over_id = np.gradient(np.log(current), vgs)
    peak = int(np.argmax(gm_over_id))
    n = 1 / (phi_t * worst(gm_over_id, "max"))

    # threshold and specific current at if = 3
    vt0 = crossing_time(vgs, gm_over_id, THRESHOLD_RATIO * gm_over_id[peak],
                        start=vgs[peak], rising=False)
    specific = np.exp(np.interp(vt0, vgs, np.log(current))) / THRESHOLD_LEVEL
    if current[peak] > PLATEAU_LEVEL * specific:
        raise ValueError("the sweep does not reach weak inversion, so n is not measured")

    # misfit of the ACM curve in moderate inversion
    level = current / specific
    moderate = (level > 0.1) & (level < 10)
    misfit = np.abs(gm_over_id[moderate] / acm_gm_over_id(level[moderate], n, phi_t) - 1)
    return {"n": n, "isq": specific / squares, "vt0": vt0, "misfit": worst(misfit, "max")}


def figures(table, temp_c):
    phi_t = thermal_voltage(temp_c)
    lines = []
    for label, column, sign in DEVICES:
        if column not in table:
            raise ValueError(f"column {column} missing")
        result = fit(table["vgs"], table[column], SQUARES, phi_t)
        lines += [
            f"n_{label} = {result['n']:.4f}",
            f"isq_{label}_na = {result['isq'] * 1e9:.4g}",
            f"vt0_{label}_v = {sign * result['vt0']:.4f}",
            f"acm_misfit_{label}_pct = {result['misfit'] * 100:.3g}",
        ]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if folder is None or temp is None:
        sys.exit("acm_fit: SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    for line in figures(read_table(os.path.join(folder, "acm.dat")), float(temp)):
        print(line)


if __name__ == "__main__":
    main()
