import json
from pathlib import Path

import numpy as np

from vela.checks import validation


EDGES = np.arange(-50, 55, 5)
BAR = 50


class CompareError(validation.ValidationError):
    pass


def read_outcomes(folder, corner_name):
    """The validation outcomes of every cell of a corner, from vela validate."""
    paths = sorted((Path(folder) / corner_name).glob("*.validation.json"))
    if not paths:
        raise CompareError(f"no validation results in {Path(folder) / corner_name}; run vela validate")
    outcomes = []
    for path in paths:
        try:
            outcome = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise CompareError(f"{path}: not JSON: {error}") from None
        if outcome.get("failed"):
            raise CompareError(f"{path}: the {outcome['failed']} failed; there is no reference to compare")
        if not outcome.get("rows"):
            raise CompareError(f"{path}: no rows")
        for row in outcome["rows"]:
            missing = [key for key in ("table", "sigma_type", "sensitivity", "reference", "bound",
                                       "result") if key not in row]
            if missing:
                raise CompareError(f"{path}: a row without {', '.join(missing)}")
            if not row["reference"] > 0:
                raise CompareError(f"{path}: reference {row['reference']!r} is not positive")
        outcomes.append(outcome)
    return outcomes


def relative_errors(rows):
    return np.array([100 * (row["sensitivity"] / row["reference"] - 1) for row in rows])


def histogram(errors, edges=EDGES):
    """Counts below the first edge, in each bin [edge, next edge), and from the last edge up."""
    places = np.searchsorted(edges, errors, side="right")
    return np.bincount(places, minlength=len(edges) + 1)


def bin_labels(edges=EDGES):
    labels = [f"below {edges[0]:+d}%"]
    labels += [f"{low:+d} to {high:+d}%" for low, high in zip(edges[:-1], edges[1:])]
    labels.append(f"{edges[-1]:+d}% and above")
    return labels


def text_histogram(errors):
    counts = histogram(errors)
    width = max(counts.max(), 1)
    lines = []
    for label, count in zip(bin_labels(), counts):
        lines.append(f"{label:>18} {count:5d} {'#' * int(round(BAR * count / width))}")
    return lines


def miss_lines(outcomes):
    lines = []
    for outcome in outcomes:
        for row in outcome["rows"]:
            if row["result"] != "miss":
                continue
            lines.append(f"{outcome['cell']} {row['table']} {row['sigma_type']} at slew "
                         f"{row['index_1']} ns, load {row['index_2']} pF: sensitivity "
                         f"{row['sensitivity'] * 1e12:.3f} ps, Monte Carlo "
                         f"{row['reference'] * 1e12:.3f} +- {row['reference_error'] * 1e12:.3f} ps, "
                         f"bound {row['bound'] * 1e12:.3f} ps ({row['reason']})")
    return lines


def plot(path, errors, corner_name, count):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5))
    clipped = np.clip(errors, EDGES[0] - 2.5, EDGES[-1] + 2.5)
    axes.hist(clipped, bins=np.concatenate([[EDGES[0] - 5], EDGES, [EDGES[-1] + 5]]), color="0.4")
    for limit in (-20, 20):
        axes.axvline(limit, color="red", linestyle="--", linewidth=1)
    axes.set_xlabel("sensitivity sigma against Monte Carlo (%), ends gather the rest")
    axes.set_ylabel("rows")
    axes.set_title(f"{corner_name}: {count} rows, bound 20% or 1 ps")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path
