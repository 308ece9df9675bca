"""Layout pictures for the datasheet."""
import sys

import klayout.lay as lay

CELLS = ["azuref_core", "azuref_biasgen"]


def main():
    for cell in CELLS:
        gds = f"build/layout/{cell}.gds"
        png = f"doc/{cell}_layout.png"
        print(f"layout_png: {gds} -> {png}", flush=True)

        # draw every level of the hierarchy, fitted to the picture
        view = lay.LayoutView()
        view.load_layout(gds, True)
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, 1200, 300)
    return 0


if __name__ == "__main__":
    sys.exit(main())
