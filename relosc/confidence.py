"""Confidence bounds of the statistical figures: an rms from N samples, a yield from k of n."""
import math

from scipy.stats import beta, chi2


def rms_upper_bound(rms: float, dof: int, confidence: float = 0.95) -> float:
    """One-sided upper bound of a Gaussian rms estimated with `dof` degrees of freedom
    (N - 1 for N samples about their mean): rms * sqrt(dof / chi2_{1-confidence}(dof))."""
    if dof < 1 or not 0.0 < confidence < 1.0:
        raise ValueError(f"need dof >= 1 and 0 < confidence < 1 (got {dof}, {confidence})")
    return rms * math.sqrt(dof / chi2.ppf(1.0 - confidence, dof))


def yield_interval_pct(k: int, n: int, confidence: float = 0.95) -> tuple[float, float]:
    """Two-sided Clopper-Pearson interval of a yield of k passing parts out of n, in %."""
    if n < 1 or not 0 <= k <= n:
        raise ValueError(f"need 0 <= k <= n and n >= 1 (got k={k}, n={n})")
    a = 1.0 - confidence
    lo = 0.0 if k == 0 else float(beta.ppf(a / 2, k, n - k + 1))
    hi = 1.0 if k == n else float(beta.ppf(1 - a / 2, k + 1, n - k))
    return 100.0 * lo, 100.0 * hi


def rms_interval(rms: float, dof: int, confidence: float = 0.95) -> tuple[float, float]:
    """Two-sided interval of a Gaussian rms estimated with `dof` degrees of freedom:
    rms * sqrt(dof / chi2_{1-a/2}(dof)) .. rms * sqrt(dof / chi2_{a/2}(dof))."""
    if dof < 1 or not 0.0 < confidence < 1.0:
        raise ValueError(f"need dof >= 1 and 0 < confidence < 1 (got {dof}, {confidence})")
    a = 1.0 - confidence
    return rms * math.sqrt(dof / chi2.ppf(1.0 - a / 2, dof)), rms * math.sqrt(dof / chi2.ppf(a / 2, dof))
