import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

COLOURS = ("#c0392b", "#e67e22", "#2471a3", "#27ae60", "#8e44ad", "#7f8c8d")
GREY = "#7f8c8d"
DPI = 100


# FIGURES
# Every plot is a small PNG of a fixed pixel size, with the run that made
# its figures in the lower right corner.

def figure(width, height, rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8, "axes.grid": True,
                         "grid.color": "#dddddd", "grid.linewidth": 0.6})
    fig, axes = plt.subplots(rows, columns, figsize=(width / DPI, height / DPI), dpi=DPI, squeeze=False, **options)
    return fig, axes


def level(axes, value, label, colour=GREY):
    axes.axhline(value, color=colour, linewidth=0.9, linestyle="--")
    if label:
        axes.annotate(label, (1.0, value), xycoords=("axes fraction", "data"), xytext=(-4, 3),
                      textcoords="offset points", ha="right", va="bottom", color=colour, fontsize=8)


def corner_axis(axes, corners):
    axes.set_xticks(range(len(corners)))
    axes.set_xticklabels(corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)


def save(fig, run, path):
    fig.text(0.99, 0.01, run, ha="right", va="bottom", color=GREY, fontsize=7)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
