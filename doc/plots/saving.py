"""Small PNG output for the plot generators."""

import io
import sys

import matplotlib.pyplot as plt
from PIL import Image

LIMIT_BYTES = 100_000


def save(figure, target, name):
    """Lay out, write and close the figure as a 256-colour PNG, and return 0, or 1 when it is over the size limit."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    image.save(target, optimize=True)
    size = target.stat().st_size
    print(f"{name}: wrote {target} ({size} bytes)")
    if size > LIMIT_BYTES:
        print(f"{name}: {target} is over {LIMIT_BYTES} bytes", file=sys.stderr)
        return 1
    return 0
