import numpy as np

DRAWS = 100_000
SEED = 20261222


class StatisticsError(Exception):
    pass


def finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise StatisticsError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise StatisticsError(f"{name} holds {np.count_nonzero(~np.isfinite(values))} values "
                              f"that are not finite")
    return values


def semideviations(values, axis=0):
    """Lower and upper semi-deviations about the median along an axis.

    early = sqrt(2/n sum over x < median of (median - x)^2), late the same above
    the median, so that both equal the standard deviation of a symmetric spread.
    """
    values = finite("samples", values)
    count = values.shape[axis]
    if count < 2:
        raise StatisticsError(f"{count} samples; semi-deviations need at least 2")
    median = np.median(values, axis=axis, keepdims=True)
    below = np.where(values < median, median - values, 0.0)
    above = np.where(values > median, values - median, 0.0)
    early = np.sqrt(2.0 / count * np.sum(below ** 2, axis=axis))
    late = np.sqrt(2.0 / count * np.sum(above ** 2, axis=axis))
    return early, late


def quadratic_response(nominal, plus, minus, sigmas):
    """Slopes and curvatures of the diagonal quadratic response from +-sigma runs.

    plus and minus hold one row per parameter, shaped like nominal after it, and
    sigmas one value per parameter: s = (d+ - d-) / 2 sigma and c = (d+ + d-) / sigma^2,
    with d+ and d- the changes from nominal.
    """
    nominal = finite("nominal", nominal)
    plus = finite("plus runs", plus)
    minus = finite("minus runs", minus)
    sigmas = finite("sigmas", sigmas)
    if sigmas.ndim != 1:
        raise StatisticsError(f"sigmas must be one value a parameter, not shape {sigmas.shape}")
    if np.any(sigmas <= 0):
        raise StatisticsError(f"sigmas must be positive; parameter "
                              f"{int(np.argmax(sigmas <= 0))} has {sigmas[sigmas <= 0][0]:g}")
    expected = (len(sigmas),) + nominal.shape
    for name, runs in (("plus runs", plus), ("minus runs", minus)):
        if runs.shape != expected:
            raise StatisticsError(f"{name} have shape {runs.shape}, expected {expected}")
    scale = sigmas.reshape((-1,) + (1,) * nominal.ndim)
    up = plus - nominal
    down = minus - nominal
    return (up - down) / (2 * scale), (up + down) / scale ** 2


def standard_draws(parameters, draws=DRAWS, seed=SEED):
    """Standard normal draws, one column a parameter.

    Draws come in antithetic pairs and are whitened to an exactly unit sample
    covariance, so that a linear response gives its root sum of squares without
    sampling error and a quadratic one keeps only the error of its even part.
    """
    if draws < 2 * (parameters + 1) or draws % 2:
        raise StatisticsError(f"{draws} draws for {parameters} parameters; "
                              f"an even count above twice the parameters is needed")
    generator = np.random.default_rng(seed)
    half = generator.standard_normal((draws // 2, parameters))
    sample = np.concatenate([half, -half])
    covariance = sample.T @ sample / draws
    lower = np.linalg.cholesky(covariance)
    return np.linalg.solve(lower, sample.T).T


def response_values(slopes, curvatures, shifts):
    """q(x) = sum over k of s_k x_k + c_k x_k^2 / 2 for each row of shifts."""
    slopes = np.asarray(slopes, dtype=float)
    curvatures = np.asarray(curvatures, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    points = slopes.shape[1:]
    flat_slopes = slopes.reshape(len(slopes), -1)
    flat_curvatures = curvatures.reshape(len(curvatures), -1)
    values = shifts @ flat_slopes + (shifts ** 2) @ flat_curvatures / 2
    return values.reshape((len(shifts),) + points)


def early_late(slopes, curvatures, sigmas, draws=DRAWS, seed=SEED):
    """Early and late sigma of the response under independent normal shifts.

    slopes and curvatures hold one row per parameter, each row shaped like a
    table; the result is (early, late, plain sigma), each shaped like the table.
    """
    slopes = finite("slopes", slopes)
    curvatures = finite("curvatures", curvatures)
    sigmas = finite("sigmas", sigmas)
    if slopes.shape != curvatures.shape or slopes.shape[:1] != sigmas.shape:
        raise StatisticsError(f"slopes {slopes.shape}, curvatures {curvatures.shape} and "
                              f"sigmas {sigmas.shape} do not match")
    shifts = standard_draws(len(sigmas), draws, seed) * sigmas
    values = response_values(slopes, curvatures, shifts)
    early, late = semideviations(values)
    return early, late, values.std(axis=0)


def variance_shares(slopes, curvatures, sigmas):
    """Each parameter's share of the response variance, one row a parameter.

    For independent normal shifts the terms of the diagonal quadratic response
    are uncorrelated, with variance s^2 sigma^2 + c^2 sigma^4 / 2 each.
    """
    slopes = finite("slopes", slopes)
    curvatures = finite("curvatures", curvatures)
    scale = finite("sigmas", sigmas).reshape((-1,) + (1,) * (slopes.ndim - 1))
    parts = slopes ** 2 * scale ** 2 + curvatures ** 2 * scale ** 4 / 2
    total = parts.sum(axis=0)
    if np.any(total <= 0):
        raise StatisticsError("the response does not vary at some point; no parameter moves it")
    return parts / total
