# ============================================================================
# phase.py  ILRO stage phases and sampled output state
# ============================================================================
"""Phase relations of an injection-locked ring oscillator demodulator.

The equations follow Section III of "A 1.0 V, 5.4 pJ/bit GFSK Demodulator
Based on an Injection Locked Ring Oscillator for Low-IF Receivers" (IEEE
Access, 2020), equations (1) to (6) and Table 1. Every angle is in degrees.
"""

import math
import numbers

HIGH = "high"
LOW  = "low"

# A phase difference this close to k * 180 degrees is treated as equal to it,
# so that a duty placed exactly on the bound raises instead of taking the sense
# of a rounding error.
DECISION_TOLERANCE = 1e-9


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _real(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _frequency(name, value):
    value = _real(name, value)
    if value <= 0.0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _integer(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def _stages(n_stages):
    n_stages = _integer("n_stages", n_stages)
    if n_stages < 2:
        raise ValueError(f"n_stages must be at least 2, got {n_stages}")

    # Equation (1) closes the loop only for an even ring with one
    # cross-coupled stage, and the reference limits the model to that case.
    if n_stages % 2:
        raise ValueError(f"n_stages must be even, got {n_stages}")
    return n_stages


def _stage_index(k, n_stages):
    k = _integer("k", k)
    if not 1 <= k <= n_stages:
        raise ValueError(f"k must be in 1..{n_stages}, got {k}")
    return k


def _duty(duty):
    duty = _real("duty", duty)
    if not 0.0 < duty < 1.0:
        raise ValueError(f"duty must be inside (0, 1), got {duty!r}")
    return duty


def _tone(f_inj, f0):
    f_inj = _frequency("f_inj", f_inj)
    f0 = _frequency("f0", f0)
    if f_inj == f0:
        raise ValueError("f_inj equals f0, so the lock side is undecided")
    return f_inj, f0


def _theta(f_inj, f0, n_stages, theta_override):
    if theta_override is None:
        return theta(f_inj, f0, n_stages)
    theta_override = _real("theta", theta_override)
    if theta_override < 0.0:
        raise ValueError(f"theta must not be negative, got {theta_override!r}")
    return theta_override


# ----------------------------------------------------------------------------
# Stage phases, equations (1) to (4)
# ----------------------------------------------------------------------------

def theta(f_inj, f0, n_stages):
    """Stage phase change theta of equation (4) when locked to f_inj."""
    f_inj = _frequency("f_inj", f_inj)
    f0 = _frequency("f0", f0)
    n_stages = _stages(n_stages)

    free_running = math.pi / n_stages
    locked = math.atan(math.tan(free_running) * f_inj / f0)
    return math.degrees(abs(locked - free_running))


def stage_phases(f_inj, f0, n_stages, theta=None):
    """Variable phase of the injected stage D1 and of the other stages.

    Below f0 the keys are zeta (other stages) and zeta_prime (D1), above f0
    they are psi and psi_prime. phi = N * theta closes equation (1).
    """
    f_inj, f0 = _tone(f_inj, f0)
    n_stages = _stages(n_stages)
    shift = _theta(f_inj, f0, n_stages, theta)

    free_running = 180.0 / n_stages
    phi = n_stages * shift

    if f_inj < f0:
        return {"theta":      shift,
                "phi":        phi,
                "zeta":       free_running - shift,
                "zeta_prime": free_running - shift + phi}
    return {"theta":     shift,
            "phi":       phi,
            "psi":       free_running + shift,
            "psi_prime": free_running + shift - phi}


# ----------------------------------------------------------------------------
# Phase difference to the sampling edge, equations (5) and (6)
# ----------------------------------------------------------------------------

def pd(k, f_inj, f0, duty, n_stages, theta=None):
    """PD_k from the V_INJP sampling edge to the rising edge of V_kN."""
    f_inj, f0 = _tone(f_inj, f0)
    n_stages = _stages(n_stages)
    k = _stage_index(k, n_stages)
    duty = _duty(duty)
    shift = _theta(f_inj, f0, n_stages, theta)

    free_running = 180.0 / n_stages
    if f_inj < f0:
        alpha = duty * 360.0
        return alpha + (k - 1) * (180.0 + free_running - shift)

    # Above f0 the V_INJN edge sets V_1N, so duty drops out of (6).
    return 180.0 + (k - 1) * (180.0 + free_running + shift)


# ----------------------------------------------------------------------------
# Sampled state, Table 1
# ----------------------------------------------------------------------------

def sampled_state(k, pd_k):
    """Logic state latched from stage k for a phase difference pd_k."""
    k = _integer("k", k)
    if k < 1:
        raise ValueError(f"k must be at least 1, got {k}")
    pd_k = _real("pd_k", pd_k)

    decision = k * 180.0
    if abs(pd_k - decision) <= DECISION_TOLERANCE:
        raise ValueError(f"pd_k {pd_k!r} sits on the decision point "
                         f"{decision!r}, so the state is undecided")

    above = pd_k > decision
    if k % 2 == 0:
        return LOW if above else HIGH
    return HIGH if above else LOW


def duty_bound(k, f_inj, f0, n_stages, theta=None):
    """Largest duty for which the lower tone still gives PD_k < k * 180.

    Below this duty the lower tone is sampled opposite to the upper tone
    (high for even k, low for odd k). At the bound itself PD_k sits on the
    decision point.
    """
    f_inj, f0 = _tone(f_inj, f0)
    if f_inj > f0:
        raise ValueError("f_inj must be below f0, because PD_k above f0 "
                         "does not depend on duty")
    n_stages = _stages(n_stages)
    k = _stage_index(k, n_stages)
    shift = _theta(f_inj, f0, n_stages, theta)

    alpha = 180.0 - (k - 1) * (180.0 / n_stages - shift)
    if alpha <= 0.0:
        raise ValueError(f"k = {k} leaves no duty for which the lower tone "
                         f"is sampled opposite to the upper tone")
    return alpha / 360.0


def sampling_margin(k, f_inj, f0, duty, n_stages, theta=None):
    """Signed distance of PD_k from k * 180 toward the wanted sense.

    The lower tone wants PD_k below k * 180 and the upper tone above it,
    so a negative margin marks a tone sampled with the wrong sense.
    """
    phase = pd(k, f_inj, f0, duty, n_stages, theta)
    decision = k * 180.0
    if f_inj < f0:
        return decision - phase
    return phase - decision
