#!/usr/bin/env python3
# ===========================================================================
# plot_layout.py           Picture of a built GDS with the kit's colours
# ===========================================================================

import argparse
import os
from pathlib import Path

from klayout import db, lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image_with_options(args.png, args.width, args.height, 0, 0, 0,
                                 db.DBox(), False)
    if args.title:
        title(args.png, args.title)


def title(png, text):
    """Title band above the picture, drawn with matplotlib."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    image = plt.imread(png)
    height, width = image.shape[:2]
    figure = plt.figure(figsize=(width / 100, height / 100 + 0.5), dpi=100)
    axes = figure.add_axes([0, 0, 1, height / (height + 50)])
    axes.imshow(image)
    axes.axis("off")
    figure.suptitle(text, fontsize=9, y=0.995, va="top")
    figure.savefig(png, dpi=100)


if __name__ == "__main__":
    main()
