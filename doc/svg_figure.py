# SVG figures of the user guide
import io

import matplotlib.pyplot as plt


def write_svg(figure, path, header):
    """Write a figure as SVG with a generated-file note right after the XML declaration."""
    buffer = io.StringIO()
    figure.savefig(buffer, format="svg", metadata={"Date": None})
    plt.close(figure)
    declaration, rest = buffer.getvalue().split("\n", 1)
    path.write_text("%s\n%s\n%s" % (declaration, header, rest))
