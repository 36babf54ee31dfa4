from pathlib import Path

import numpy as np

from .design import DesignError

# columns of each bench's wrdata file: ngspice writes the scale before every vector
KINDS = {"loop": 2, "slew": 2, "swing": 1}


def read_columns(path, vectors):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"bench data not found: {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DesignError(f"{path}: {error}") from error
    if data.shape[1] != 2 * vectors or len(data) < 2:
        raise DesignError(f"{path}: {data.shape[1]} columns in {len(data)} rows, where {vectors} vectors need {2 * vectors}")
    return data


def draw(kind, data_path, out_path, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    if kind not in KINDS:
        raise DesignError(f"no plot of bench {kind}")
    data = read_columns(data_path, KINDS[kind])
    if kind == "loop":
        figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 6))
        upper.semilogx(data[:, 0], data[:, 1])
        upper.axhline(0, color="grey", linewidth=0.8)
        upper.set_ylabel("loop gain (dB)")
        lower.semilogx(data[:, 2], data[:, 3])
        lower.axhline(-180, color="grey", linewidth=0.8)
        lower.set_ylabel("phase (deg)")
        lower.set_xlabel("frequency (Hz)")
        axes = (upper, lower)
    elif kind == "slew":
        figure, axis = pyplot.subplots(figsize=(7, 4))
        axis.plot(data[:, 0] * 1e6, data[:, 1], label="INP")
        axis.plot(data[:, 2] * 1e6, data[:, 3], label="OUT")
        axis.set_xlabel("time (us)")
        axis.set_ylabel("voltage (V)")
        axis.legend()
        axes = (axis,)
    else:
        figure, axis = pyplot.subplots(figsize=(7, 4))
        axis.plot(data[:, 0], data[:, 1], marker=".")
        axis.set_xlabel("output (V)")
        axis.set_ylabel("open-loop gain (dB)")
        axes = (axis,)
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_title(title)
    return save(figure, out_path)


def save(figure, out_path):
    from matplotlib import pyplot

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(out_path, dpi=100)
    pyplot.close(figure)
    return out_path
