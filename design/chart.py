"""Smith chart of the chosen source point."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def _grid(axes):
    angle = np.linspace(0, 2 * np.pi, 361)
    axes.plot(np.cos(angle), np.sin(angle), color="black", linewidth=0.8)
    axes.plot([-1, 1], [0, 0], color="0.8", linewidth=0.5)
    for r in (0.2, 0.5, 1, 2, 5):
        center, radius = r / (1 + r), 1 / (1 + r)
        axes.plot(center + radius * np.cos(angle), radius * np.sin(angle), color="0.85", linewidth=0.5)
    for x in (0.2, 0.5, 1, 2, 5):
        for sign in (1, -1):
            points = 1 + (1j * sign / x) * np.exp(1j * angle)
            inside = np.abs(points) <= 1
            axes.plot(np.where(inside, points.real, np.nan), np.where(inside, points.imag, np.nan),
                      color="0.85", linewidth=0.5)


def _circle(axes, center, radius, clip=True, **style):
    points = center + radius * np.exp(1j * np.linspace(0, 2 * np.pi, 721))
    if clip:
        points = np.where(np.abs(points) <= 1.0001, points, np.nan)
    return axes.plot(points.real, points.imag, **style)[0]


def draw(path, noise_circles, gain_circles, stability, candidates, chosen, title):
    """Write the chart.

    noise_circles and gain_circles are lists of (label, center, radius); stability is
    a list of (label, center, radius); candidates a list of reflections.
    """
    figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=110)
    _grid(axes)
    for index, (label, center, radius) in enumerate(noise_circles):
        _circle(axes, center, radius, color="tab:blue", linewidth=1.0,
                label="noise circles" if index == 0 else None)
        point = center - 1j * radius
        axes.annotate(label, (point.real, point.imag), fontsize=6, color="tab:blue",
                      ha="center", va="top")
    for index, (label, center, radius) in enumerate(gain_circles):
        _circle(axes, center, radius, color="tab:green", linewidth=1.0, linestyle="--",
                label="available-gain circles" if index == 0 else None)
        # label each gain circle on its side nearest the chart centre, away from the noise labels
        point = center - radius * np.exp(1j * np.angle(center)) if center else center - radius
        axes.annotate(label, (point.real, point.imag), fontsize=6, color="tab:green",
                      ha="right", va="top")
    for label, center, radius, color in stability:
        # Stability circles of a stable stage lie outside the chart, so they are drawn unclipped.
        _circle(axes, center, radius, clip=False, color=color, linewidth=1.0, linestyle=":", label=label)
    candidates = np.asarray(candidates)
    axes.plot(candidates.real, candidates.imag, "o", markersize=3, color="0.4", label="candidates")
    axes.plot(chosen.real, chosen.imag, "*", markersize=11, color="tab:red", label="chosen point")
    axes.set_xlim(-1.15, 1.15)
    axes.set_ylim(-1.15, 1.15)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.set_title(title, fontsize=8)
    axes.legend(loc="lower left", fontsize=5.5, frameon=False)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
