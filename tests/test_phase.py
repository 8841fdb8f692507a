# ============================================================================
# test_phase.py  ILRO phase relations against the reference numbers
# ============================================================================

import math

import pytest

from thinring import phase

F0     = 2.0e6
F_LOW  = 1.875e6
F_HIGH = 2.125e6
N      = 4
DUTY   = 0.25

# Fig. 10 of the reference reads theta off a simulation as 1.8 degrees
FIG10_THETA = 1.8


# ----------------------------------------------------------------------------
# Equation (4)
# ----------------------------------------------------------------------------

def test_theta_at_both_tones():
    assert phase.theta(F_LOW, F0, N) == pytest.approx(1.848, abs=1e-3)
    assert phase.theta(F_HIGH, F0, N) == pytest.approx(1.736, abs=1e-3)


def test_theta_vanishes_at_free_running():
    assert phase.theta(F0, F0, N) == pytest.approx(0.0, abs=1e-12)


# ----------------------------------------------------------------------------
# Stage phases, Fig. 10
# ----------------------------------------------------------------------------

def test_stage_phases_below_f0_match_fig10():
    phases = phase.stage_phases(F_LOW, F0, N, theta=FIG10_THETA)
    assert phases["zeta"] == pytest.approx(43.2)
    assert phases["zeta_prime"] == pytest.approx(50.4)
    assert phases["phi"] == pytest.approx(7.2)


def test_stage_phases_above_f0_match_fig10():
    phases = phase.stage_phases(F_HIGH, F0, N, theta=FIG10_THETA)
    assert phases["psi"] == pytest.approx(46.8)
    assert phases["psi_prime"] == pytest.approx(39.6)
    assert phases["phi"] == pytest.approx(7.2)


@pytest.mark.parametrize("f_inj", [F_LOW, F_HIGH])
def test_stage_phases_close_the_loop(f_inj):
    phases = phase.stage_phases(f_inj, F0, N)
    side = "zeta" if f_inj < F0 else "psi"
    other, first = phases[side], phases[side + "_prime"]
    loop = (N - 1) * 180.0 + (N - 1) * other + first
    assert loop == pytest.approx(N * 180.0)


# ----------------------------------------------------------------------------
# Equations (5) and (6)
# ----------------------------------------------------------------------------

def test_pd2_lower_tone():
    pd2 = phase.pd(2, F_LOW, F0, DUTY, N)
    assert pd2 == pytest.approx(313.15, abs=0.01)
    assert phase.sampled_state(2, pd2) == phase.HIGH


def test_pd2_upper_tone():
    pd2 = phase.pd(2, F_HIGH, F0, DUTY, N)
    assert pd2 == pytest.approx(406.74, abs=0.01)
    assert phase.sampled_state(2, pd2) == phase.LOW


def test_pd2_with_fig10_theta_matches_printed_values():
    low = phase.pd(2, F_LOW, F0, DUTY, N, theta=FIG10_THETA)
    high = phase.pd(2, F_HIGH, F0, DUTY, N, theta=FIG10_THETA)
    assert low == pytest.approx(313.2, abs=0.1)
    assert high == pytest.approx(406.8, abs=0.1)


@pytest.mark.parametrize("first, second", [(F_LOW, F_HIGH), (F_HIGH, F_LOW)])
def test_tone_order_gives_both_senses(first, second):
    states = {}
    for f_inj in (first, second):
        pd2 = phase.pd(2, f_inj, F0, DUTY, N)
        states[f_inj] = phase.sampled_state(2, pd2)
    assert states == {F_LOW: phase.HIGH, F_HIGH: phase.LOW}


def test_upper_tone_ignores_duty():
    assert (phase.pd(2, F_HIGH, F0, 0.1, N)
            == phase.pd(2, F_HIGH, F0, 0.9, N))


# ----------------------------------------------------------------------------
# Table 1 decision points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("k, below, above", [(2, phase.HIGH, phase.LOW),
                                             (3, phase.LOW, phase.HIGH)])
def test_state_just_past_decision_point(k, below, above):
    decision = k * 180.0
    assert phase.sampled_state(k, decision - 0.01) == below
    assert phase.sampled_state(k, decision + 0.01) == above


@pytest.mark.parametrize("k", [1, 2, 3, 4])
def test_state_on_decision_point_raises(k):
    with pytest.raises(ValueError, match="undecided"):
        phase.sampled_state(k, k * 180.0)


def test_stage_one_upper_tone_is_undecided():
    pd1 = phase.pd(1, F_HIGH, F0, DUTY, N)
    with pytest.raises(ValueError, match="undecided"):
        phase.sampled_state(1, pd1)


# ----------------------------------------------------------------------------
# Duty bound and margin
# ----------------------------------------------------------------------------

def test_duty_bound_is_38_percent():
    # Rounded to a whole percent as the reference quotes it
    bound = phase.duty_bound(2, F_LOW, F0, N)
    assert round(bound * 100) == 38
    assert phase.duty_bound(2, F_LOW, F0, N, theta=FIG10_THETA) == (
        pytest.approx(0.38))


@pytest.mark.parametrize("step, state", [(-1e-4, phase.HIGH),
                                         (1e-4, phase.LOW)])
def test_duty_just_past_bound(step, state):
    bound = phase.duty_bound(2, F_LOW, F0, N)
    pd2 = phase.pd(2, F_LOW, F0, bound + step, N)
    assert phase.sampled_state(2, pd2) == state


def test_duty_on_bound_is_undecided():
    bound = phase.duty_bound(2, F_LOW, F0, N)
    pd2 = phase.pd(2, F_LOW, F0, bound, N)
    with pytest.raises(ValueError, match="undecided"):
        phase.sampled_state(2, pd2)


def test_duty_bound_odd_stage_keeps_lower_tone_low():
    bound = phase.duty_bound(3, F_LOW, F0, N)
    below = phase.pd(3, F_LOW, F0, bound - 1e-4, N)
    above = phase.pd(3, F_LOW, F0, bound + 1e-4, N)
    assert phase.sampled_state(3, below) == phase.LOW
    assert phase.sampled_state(3, above) == phase.HIGH


def test_duty_bound_rejects_upper_tone():
    with pytest.raises(ValueError, match="f_inj"):
        phase.duty_bound(2, F_HIGH, F0, N)


def test_margin_lower_tone():
    margin = phase.sampling_margin(2, F_LOW, F0, DUTY, N)
    assert margin == pytest.approx(136.848 - 90.0, abs=1e-3)
    rounded = phase.sampling_margin(2, F_LOW, F0, DUTY, N, theta=FIG10_THETA)
    assert rounded == pytest.approx(136.8 - 90.0)


def test_margin_upper_tone():
    margin = phase.sampling_margin(2, F_HIGH, F0, DUTY, N)
    assert margin == pytest.approx(46.736, abs=1e-3)


def test_margin_turns_negative_past_bound():
    bound = phase.duty_bound(2, F_LOW, F0, N)
    assert phase.sampling_margin(2, F_LOW, F0, bound - 0.01, N) > 0.0
    assert phase.sampling_margin(2, F_LOW, F0, bound + 0.01, N) < 0.0


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

GOOD = {"k": 2, "f_inj": F_LOW, "f0": F0, "duty": DUTY, "n_stages": N}

BAD = [
    ("f_inj",    None),
    ("f_inj",    "1.875e6"),
    ("f_inj",    math.nan),
    ("f_inj",    math.inf),
    ("f_inj",    0.0),
    ("f_inj",    -1.875e6),
    ("f0",       None),
    ("f0",       "2 MHz"),
    ("f0",       math.nan),
    ("f0",       0.0),
    ("duty",     None),
    ("duty",     "25%"),
    ("duty",     math.nan),
    ("duty",     0.0),
    ("duty",     1.0),
    ("duty",     -0.01),
    ("n_stages", None),
    ("n_stages", 1),
    ("n_stages", 3),
    ("n_stages", 4.0),
    ("n_stages", "4"),
    ("n_stages", True),
    ("k",        None),
    ("k",        0),
    ("k",        5),
    ("k",        2.0),
    ("k",        "2"),
]


@pytest.mark.parametrize("name, value", BAD)
def test_pd_rejects_bad_input(name, value):
    arguments = dict(GOOD, **{name: value})
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        phase.pd(**arguments)


@pytest.mark.parametrize("name, value", [item for item in BAD
                                         if item[0] != "duty"])
def test_duty_bound_rejects_bad_input(name, value):
    arguments = {key: value for key, value in GOOD.items() if key != "duty"}
    arguments[name] = value
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        phase.duty_bound(**arguments)


@pytest.mark.parametrize("name, value", [("f_inj", None), ("f0", math.nan),
                                         ("n_stages", 1), ("n_stages", 2.5)])
def test_theta_rejects_bad_input(name, value):
    arguments = {"f_inj": F_LOW, "f0": F0, "n_stages": N}
    arguments[name] = value
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        phase.theta(**arguments)


@pytest.mark.parametrize("value", ["1.8", math.nan, math.inf, -0.1])
def test_theta_override_rejects_bad_input(value):
    with pytest.raises(ValueError, match="theta"):
        phase.pd(2, F_LOW, F0, DUTY, N, theta=value)


def test_n_stages_just_inside_limit():
    assert phase.pd(2, F_LOW, F0, DUTY, 2) > 0.0


@pytest.mark.parametrize("function", [phase.pd, phase.sampling_margin])
def test_equal_frequencies_raise(function):
    with pytest.raises(ValueError, match="undecided"):
        function(2, F0, F0, DUTY, N)


def test_stage_phases_equal_frequencies_raise():
    with pytest.raises(ValueError, match="undecided"):
        phase.stage_phases(F0, F0, N)


@pytest.mark.parametrize("name, k, pd_k", [("k",    None, 300.0),
                                           ("k",    0,    300.0),
                                           ("k",    2.0,  300.0),
                                           ("pd_k", 2,    None),
                                           ("pd_k", 2,    "300"),
                                           ("pd_k", 2,    math.nan)])
def test_sampled_state_rejects_bad_input(name, k, pd_k):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        phase.sampled_state(k, pd_k)
