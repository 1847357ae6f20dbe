"""Smith chart of the chosen source point."""

import io

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402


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


def _rfin_contours(axes, grid, levels, fontsize):
    real, imaginary, values = grid
    contours = axes.contour(real, imaginary, values, levels=levels, colors="tab:red", linewidths=0.6,
                            alpha=0.7)
    axes.clabel(contours, fmt="%.2f", fontsize=fontsize, inline=True)


def _panel(axes, noise_circles, gain_circles, candidates, chosen, floor, grid, levels, label_size, labels=True):
    floor_gamma, floor_nf = floor
    _rfin_contours(axes, grid, levels, label_size)
    for label, center, radius in noise_circles:
        _circle(axes, center, radius, color="tab:blue", linewidth=0.8)
        point = center - 1j * radius
        if labels:
                axes.annotate(label, (point.real, point.imag), fontsize=label_size, color="tab:blue",
                          ha="center", va="top")
    for label, center, radius in gain_circles:
        _circle(axes, center, radius, color="tab:green", linewidth=0.8, linestyle="--")
        point = center - radius * np.exp(1j * np.angle(center)) if center else center - radius
        if labels:
            axes.annotate(label, (point.real, point.imag), fontsize=label_size, color="tab:green",
                          ha="right", va="bottom")
    points = np.asarray([gamma for gamma, _ in candidates])
    figures = np.asarray([nf for _, nf in candidates])
    marks = axes.scatter(points.real, points.imag, c=figures, s=6, cmap="viridis", zorder=3,
                         vmin=figures.min(), vmax=min(figures.max(), figures.min() + 1.0))
    axes.plot(floor_gamma.real, floor_gamma.imag, "X", markersize=6, color="tab:red", zorder=4)
    axes.plot(chosen.real, chosen.imag, "*", markersize=10, color="tab:red", markeredgecolor="black",
              markeredgewidth=0.4, zorder=4)
    axes.set_aspect("equal")
    return marks


def draw(path, noise_circles, gain_circles, stability, candidates, chosen, floor, grids, title):
    """Write the chart: the whole source plane on the left, the candidates' region on the right.

    noise_circles and gain_circles are lists of (label, center, radius) at B;
    stability is a list of (label, center, radius, color); candidates a list of
    (reflection, RFIN NF); floor is (reflection, NF) of the least RFIN NF; grids
    are two (real axis, imaginary axis, RFIN NF) arrays, the whole plane and the
    zoomed region.
    """
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(7.4, 3.9), dpi=100,
                                         gridspec_kw={"width_ratios": [1, 1]})
    floor_nf = floor[1]
    _grid(whole)
    _panel(whole, noise_circles[-1:], gain_circles, candidates, chosen, floor, grids[0],
           [floor_nf + step for step in (0.1, 0.3, 0.6, 1.0)], 5, labels=False)
    for label, center, radius, color in stability:
        # Stability circles of a stable stage lie outside the chart, so they are drawn unclipped.
        _circle(whole, center, radius, clip=False, color=color, linewidth=0.8, linestyle=":")
    whole.set_xlim(-1.1, 1.1)
    whole.set_ylim(-1.1, 1.1)
    whole.axis("off")
    whole.set_title("whole source plane at B", fontsize=7)

    real, imaginary, _ = grids[1]
    _grid(zoom)
    marks = _panel(zoom, noise_circles, gain_circles, candidates, chosen, floor, grids[1],
                   [floor_nf + step for step in (0.05, 0.1, 0.2, 0.3, 0.5, 0.8)], 5.5)
    zoom.set_xlim(real[0], real[-1])
    zoom.set_ylim(imaginary[0], imaginary[-1])
    zoom.tick_params(labelsize=5.5)
    zoom.set_title("candidates", fontsize=7)
    bar = figure.colorbar(marks, ax=zoom, fraction=0.045, pad=0.02)
    bar.ax.tick_params(labelsize=5.5)
    bar.set_label("candidate RFIN NF, cascade (dB)", fontsize=6)

    # one legend for both panels
    handles = [
        plt.Line2D([], [], color="tab:red", linewidth=0.6, label="RFIN NF contours, cascade (dB)"),
        plt.Line2D([], [], color="tab:blue", linewidth=0.8, label="noise circles at B (dB)"),
        plt.Line2D([], [], color="tab:green", linewidth=0.8, linestyle="--", label="available-gain circles at B"),
        *[plt.Line2D([], [], color=color, linewidth=0.8, linestyle=":", label=label)
          for label, _, _, color in stability],
        plt.Line2D([], [], marker="o", linestyle="", markersize=3, color="tab:olive", label="candidates"),
        plt.Line2D([], [], marker="X", linestyle="", markersize=5, color="tab:red",
                   label=f"RFIN floor, {floor_nf:.2f} dB"),
        plt.Line2D([], [], marker="*", linestyle="", markersize=8, color="tab:red", markeredgecolor="black",
                   markeredgewidth=0.4, label="chosen point"),
    ]
    figure.legend(handles=handles, loc="lower center", ncol=4, fontsize=5.5, frameon=False)
    figure.suptitle(title, fontsize=7.5)
    figure.tight_layout(rect=(0, 0.09, 1, 0.95))

    # store with a 256-colour palette to keep the file small
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    plt.close(figure)
    buffer.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", "Generated by design/select_source.py")
    Image.open(buffer).convert("RGB").quantize(256).save(path, pnginfo=info, optimize=True)
