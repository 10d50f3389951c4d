import numpy as np
import pytest
from scipy import integrate, stats

from vela.variation import statistics
from vela.variation.statistics import StatisticsError

SIGMAS = np.array([0.02, 0.055, 0.0144, 0.03])


def response(slopes, curvatures):
    return np.asarray(slopes, dtype=float), np.asarray(curvatures, dtype=float)


def exact_semideviations(slope, curvature, sigma):
    """Semi-deviations of s x + c x^2 / 2 for one normal x, by quadrature.

    The response is monotone over all but a negligible tail when |c| sigma is well
    below s, so its median is q(0) = 0 and each side is an integral over half the line.
    """
    def integrand(x):
        return (slope * x + curvature * x * x / 2) ** 2 * stats.norm.pdf(x, scale=sigma)

    below, _ = integrate.quad(integrand, -12 * sigma, 0, epsabs=0, epsrel=1e-10)
    above, _ = integrate.quad(integrand, 0, 12 * sigma, epsabs=0, epsrel=1e-10)
    return np.sqrt(2 * below), np.sqrt(2 * above)


# semi-deviations of samples


def test_semideviations_by_hand():
    early, late = statistics.semideviations(np.array([1.0, 2.0, 3.0, 4.0, 10.0]))
    assert early == pytest.approx(np.sqrt(2 / 5 * (2 ** 2 + 1 ** 2)))
    assert late == pytest.approx(np.sqrt(2 / 5 * (1 ** 2 + 7 ** 2)))


def test_semideviations_mirrored():
    values = np.array([1.0, 2.0, 3.0, 4.0, 10.0])
    early, late = statistics.semideviations(values)
    mirrored_early, mirrored_late = statistics.semideviations(-values)
    assert (mirrored_early, mirrored_late) == pytest.approx((late, early))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, np.nan, 2.0], [1.0, np.inf]])
def test_semideviations_refuse(values):
    with pytest.raises(StatisticsError):
        statistics.semideviations(np.array(values))


# quadratic response


def test_response_by_hand():
    slopes, curvatures = statistics.quadratic_response(np.array([10.0]), np.array([[13.0]]),
                                                       np.array([[8.0]]), np.array([0.5]))
    assert slopes[0, 0] == pytest.approx((3 - -2) / (2 * 0.5))
    assert curvatures[0, 0] == pytest.approx((3 + -2) / 0.25)


def test_response_shapes():
    nominal = np.zeros((7, 7))
    plus = np.ones((4, 7, 7))
    slopes, curvatures = statistics.quadratic_response(nominal, plus, -plus, SIGMAS)
    assert slopes.shape == curvatures.shape == (4, 7, 7)
    assert slopes[1, 3, 3] == pytest.approx(1 / SIGMAS[1])
    assert np.all(curvatures == 0)


@pytest.mark.parametrize("change", ["nan plus", "short minus", "zero sigma", "negative sigma",
                                    "sigma table"])
def test_response_refuses(change):
    nominal = np.zeros((2, 3))
    plus = np.ones((4, 2, 3))
    minus = -np.ones((4, 2, 3))
    sigmas = SIGMAS.copy()
    if change == "nan plus":
        plus[2, 1, 1] = np.nan
    elif change == "short minus":
        minus = minus[:3]
    elif change == "zero sigma":
        sigmas[1] = 0
    elif change == "negative sigma":
        sigmas[3] = -0.01
    else:
        sigmas = np.ones((4, 2))
    with pytest.raises(StatisticsError):
        statistics.quadratic_response(nominal, plus, minus, sigmas)


# early and late by sampling


def test_draws_fixed_and_white():
    first = statistics.standard_draws(4, 10_000, seed=3)
    second = statistics.standard_draws(4, 10_000, seed=3)
    other = statistics.standard_draws(4, 10_000, seed=4)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)
    assert first.T @ first / len(first) == pytest.approx(np.eye(4), abs=1e-12)


def test_linear_response_is_root_sum_of_squares():
    slopes = np.array([[1.0, -2.0], [0.3, 0.0], [-4.0, 1.5], [0.7, 0.2]])[:, :, None] * 1e-9
    curvatures = np.zeros_like(slopes)
    early, late, plain = statistics.early_late(slopes, curvatures, SIGMAS)
    expected = np.sqrt(np.sum((slopes * SIGMAS[:, None, None]) ** 2, axis=0))
    assert early == pytest.approx(expected, rel=0.005)
    assert late == pytest.approx(expected, rel=0.005)
    assert plain == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("sign", [1, -1])
def test_quadratic_response_against_quadrature(sign):
    slope, sigma = 1.0e-9, 0.03
    curvature = sign * 8.0e-9
    early, late, _ = statistics.early_late(np.array([[slope]]), np.array([[curvature]]),
                                           np.array([sigma]))
    exact_early, exact_late = exact_semideviations(slope, curvature, sigma)
    assert early[0] == pytest.approx(exact_early, rel=0.01)
    assert late[0] == pytest.approx(exact_late, rel=0.01)
    assert abs(exact_late / exact_early - 1) > 0.2


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("tail, heavier", [("right", "late"), ("left", "early")])
def test_unequal_tails(tail, heavier, reverse):
    """A skewed term among plain ones puts the heavier side where its tail is."""
    sign = 1 if tail == "right" else -1
    slopes = np.array([[2.0e-10], [1.0e-9], [5.0e-10]])
    curvatures = np.array([[0.0], [sign * 1.5e-8], [0.0]])
    sigmas = np.array([0.02, 0.03, 0.015])
    if reverse:
        slopes, curvatures, sigmas = slopes[::-1], curvatures[::-1], sigmas[::-1]
    early, late, _ = statistics.early_late(slopes, curvatures, sigmas)
    if heavier == "late":
        assert late[0] > 1.1 * early[0]
    else:
        assert early[0] > 1.1 * late[0]


def test_tails_in_both_orders_of_points():
    """Two table points with opposite skews keep their own order side by side."""
    slopes = np.array([[1.0e-9, 1.0e-9]])
    curvatures = np.array([[1.5e-8, -1.5e-8]])
    early, late, _ = statistics.early_late(slopes, curvatures, np.array([0.03]))
    assert late[0] > early[0]
    assert early[1] > late[1]
    assert early[0] == pytest.approx(late[1], rel=1e-9)


@pytest.mark.parametrize("draws", [7, 2, 0])
def test_draws_refused(draws):
    with pytest.raises(StatisticsError):
        statistics.standard_draws(4, draws)


def test_mismatched_shapes_refused():
    with pytest.raises(StatisticsError):
        statistics.early_late(np.ones((3, 2)), np.ones((3, 3)), np.ones(3) * 0.01)
    with pytest.raises(StatisticsError):
        statistics.early_late(np.ones((3, 2)), np.ones((3, 2)), np.ones(2) * 0.01)


# variance shares


def test_shares_by_hand():
    slopes = np.array([[2.0], [1.0]])
    curvatures = np.array([[0.0], [4.0]])
    sigmas = np.array([1.0, 0.5])
    shares = statistics.variance_shares(slopes, curvatures, sigmas)
    first = 4.0
    second = 0.25 + 16 * 0.0625 / 2
    assert shares[:, 0] == pytest.approx([first / (first + second), second / (first + second)])


def test_shares_of_still_response_refused():
    with pytest.raises(StatisticsError):
        statistics.variance_shares(np.zeros((2, 3)), np.zeros((2, 3)), np.array([0.01, 0.02]))
