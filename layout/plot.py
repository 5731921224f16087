import os
from pathlib import Path

# The klayout module comes with the EDA Python ($PYTHON_EXE), not with the project's own python3
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
LIMIT = 150_000  # bytes a picture
HIDDEN = {"235/4"}  # the boundary hides the cell under its fill


def render(gds, picture, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        if f"{layer.source_layer}/{layer.source_datatype}" in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()

    # Shrink the picture until it fits in its limit
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    while True:
        height = max(1, round(width * box.height() / box.width()))
        view.save_image_with_options(str(picture), width, height, 0, 0, 0, box, False)
        if picture.stat().st_size <= LIMIT or width <= 200:
            break
        width = int(width * 0.7)
    return picture.stat().st_size


def main():
    folder = ROOT / "doc"
    for gds in sorted((ROOT / "build" / "gds").glob("krivco_*.gds")):
        picture = folder / f"layout_{gds.stem}.png"
        size = render(gds, picture)
        print(f"{picture.relative_to(ROOT)}: {size / 1000:.0f} kB")


if __name__ == "__main__":
    main()
