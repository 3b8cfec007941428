import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def redraw_only(table):
    """True when the sweep was asked only to redraw its plot from TABLE."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", action="store_true", help=f"redraw the plot from {table.relative_to(ROOT)} only")
    return parser.parse_args().plot


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)


def pyplot_module(plot, script):
    """matplotlib's pyplot without a display, or None with a message when matplotlib is missing."""
    try:
        import matplotlib
    except ImportError:
        print(f"matplotlib is not installed, so {plot.relative_to(ROOT)} was not drawn; "
              f"run python3 sweeps/{script}.py --plot once it is", file=sys.stderr)
        return None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot
