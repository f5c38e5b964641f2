"""The regulator's equations: loop gain, supply rejection, output noise and output error.

Two nodes carry the loop, VP and VOUT. Both amplifiers turn VFB into a current at VP, the slow
path through the error amplifier's pole at VE and the fast path straight from the parallel
amplifier; Cc joins VP to VOUT, the follower copies VP onto VG, and the pass device turns VG and
VIN into a current at VOUT.
"""
import math

import numpy as np

BOLTZMANN = 1.380649e-23


def slow_path(p, f):
    """Error amplifier and CS stage, VFB to current into VP."""
    return p["ea"]["gm"] / (1 + 1j * f / p["ea"]["pole"])


def fast_path(p, f):
    """Parallel amplifier, VFB to current into VP."""
    return p["pa"]["gm"] / (1 + 1j * f / p["pa"]["pole"])


def follower(p, f):
    return p["buffer"]["gain"] / (1 + 1j * f / p["buffer"]["pole"])


def follower_supply(p, f):
    """Share of VIN that reaches VG with VP still."""
    return p["buffer"]["k_vin"] + 2j * math.pi * f * p["buffer"]["tau_vin"]


def supply_injection(p, f):
    """Current into VP per volt of VIN with VP still.

    The error amplifier's share passes the pole at VE as a high-pass: below it the first stage
    rejects VIN, above it CE holds VE and the CS stage passes the rest.
    """
    x = 1j * f / p["ea"]["pole"]
    node = p["vp"]
    return node["g_inj"] + node["g_inj_slow"] * x / (1 + x) + 2j * math.pi * f * node["c_inj"]


def divider(p, f):
    """VOUT to VFB, with the pole of the divider's Thevenin resistance on the amplifiers' inputs."""
    return p["pass"]["beta"] / (1 + 2j * math.pi * f * p["fb"]["r_thevenin"] * p["fb"]["c"])


def pass_admittances(p, f):
    """Currents into VOUT per volt on VG, VIN and VOUT (the last counted leaving)."""
    s = 2j * math.pi * f
    q = p["pass"]
    from_gate = -q["gm"] + s * q["c_gd"]
    from_supply = q["gm"] + q["gds"] + s * q["c_sd"]
    from_output = q["gds"] + q["g_divider"] + s * q["c_out"]
    return from_gate, from_supply, from_output


def solve(p, f, cload, feedback=True, vin=0.0, vfb=0.0, current_vp=0.0, voltage_vg=0.0, current_out=0.0,
          voltage_fb=0.0):
    """VOUT and VP for the given sources, with the loop closed or opened at VFB.

    Opened, vfb drives the amplifiers' inputs alone; closed, they see the divider plus voltage_fb.
    The two node equations are

      VP:   Y_amp (VFB) + y_inj VIN - (Y_vp + s Cc) VP + s Cc VOUT + i_vp = 0
      VOUT: y_g VG + y_in VIN - (y_o + s Cc + s C_load) VOUT + s Cc VP + i_out = 0

    with VG = a VP + k VIN + e_g.
    """
    f = np.asarray(f, dtype=float)
    s = 2j * math.pi * f
    vp_node = p["vp"]
    amplifiers = slow_path(p, f) + fast_path(p, f)
    y_vp = vp_node["g"] + s * vp_node["c"]
    s_cc = s * vp_node["c_miller"]
    y_inj = supply_injection(p, f)
    y_g, y_in, y_o = pass_admittances(p, f)
    gain = follower(p, f)
    supply = follower_supply(p, f)

    # VP row: a11 VP + a12 VOUT = b1
    a11 = -(y_vp + s_cc)
    a12 = s_cc + (amplifiers * divider(p, f) if feedback else 0)
    b1 = -(y_inj * vin + current_vp + amplifiers * (voltage_fb if feedback else vfb))
    # VOUT row: a21 VP + a22 VOUT = b2
    a21 = y_g * gain + s_cc
    a22 = -(y_o + s_cc + s * cload)
    b2 = -((y_g * supply + y_in) * vin + y_g * voltage_vg + current_out)

    determinant = a11 * a22 - a12 * a21
    vout = (a11 * b2 - a21 * b1) / determinant
    vp = (b1 * a22 - a12 * b2) / determinant
    return vout, vp


def loop_gain(p, f, cload):
    vout, _ = solve(p, f, cload, feedback=False, vfb=1.0)
    return -divider(p, f) * vout


def psr_db(p, f, cload):
    vout, _ = solve(p, f, cload, vin=1.0)
    return -20 * np.log10(np.abs(vout))


def crossover(p, cload, low=1e3, high=1e9, points=2000):
    """First frequency where the loop gain falls through one."""
    freqs = np.logspace(math.log10(low), math.log10(high), points)
    magnitude = np.abs(loop_gain(p, freqs, cload))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the loop gain does not cross one inside the search band")
    index = below[0]
    x0, x1 = math.log(freqs[index - 1]), math.log(freqs[index])
    y0, y1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    return math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))


def phase_margin(p, cload):
    f_c = crossover(p, cload)
    return 180 + math.degrees(np.angle(loop_gain(p, np.array([f_c]), cload)[0]))


def noise_density(p, f, cload, densities):
    """Output noise (V^2/Hz) and each source's share, from the blocks' densities on the grid f.

    densities holds per source the power spectral density: currents into VP from each amplifier
    (A^2/Hz), the follower's voltage at VG and the divider's at VFB (V^2/Hz), and the pass
    cell's current into VOUT (A^2/Hz).
    """
    transfer = {
        "ea": abs(solve(p, f, cload, current_vp=1.0)[0]) ** 2,
        "pa": abs(solve(p, f, cload, current_vp=1.0)[0]) ** 2,
        "buffer": abs(solve(p, f, cload, voltage_vg=1.0)[0]) ** 2,
        "divider": abs(solve(p, f, cload, voltage_fb=1.0)[0]) ** 2,
        "pass": abs(solve(p, f, cload, current_out=1.0)[0]) ** 2,
    }
    shares = {name: transfer[name] * densities[name] for name in transfer}
    total = sum(shares.values())
    return total, shares


def integrated_rms(f, density, low=10.0, high=1e5):
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f[0] > low * 1.0001 or f[-1] < high * 0.9999:
        raise ValueError(f"the noise grid {f[0]:g} to {f[-1]:g} Hz does not span {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a noise density is negative or not finite")
    inside = (f >= low * 0.9999) & (f <= high * 1.0001)
    x, y = f[inside], density[inside]
    return math.sqrt(float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2))


def output_voltage(p):
    """VOUT from the references, the amplifiers' own currents at VP and the slow path's DC gain.

    At balance the two amplifiers' currents at VP cancel, so VFB sits off 0.5 V by their sum over
    their transconductance.
    """
    offset_current = p["ea"]["i_vp"] + p["pa"]["i_vp"]
    vfb = 0.5 - offset_current / (p["ea"]["gm"] + p["pa"]["gm"])
    return vfb / p["pass"]["beta"]
