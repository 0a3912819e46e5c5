"""Small PNG figures of the datasheet, drawn without a display."""

from contextlib import contextmanager


@contextmanager
def figure(path, rows=1, height=3.4, **options):
    """Axes of a 5.5 inch wide figure, written to path as a PNG when the block ends."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawing, axes = plt.subplots(rows, 1, figsize=(5.5, height), dpi=100, **options)
    try:
        yield axes
        drawing.tight_layout()
        drawing.savefig(path)
    finally:
        plt.close(drawing)
