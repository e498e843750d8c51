import argparse
import os
import struct
import sys
import tempfile
from pathlib import Path

import klayout.lay as lay

from ..pdk import kit_path

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
MARGIN = 0.03
OVERSAMPLING = 2

VIEW_CONFIG = {
    "background-color": "#ffffff",
    "grid-visible": "false",
    "grid-show-ruler": "false",
    "text-visible": "true",
    "text-font": "0",
    "default-font-size": "4",
    # the kit gives labels the colour of their metal, which vanishes on the metal stipple
    "text-color": "#000000",
}


class PictureError(Exception):
    pass


def layer_properties():
    return kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp", error=PictureError)


def png_size(path):
    with open(path, "rb") as file:
        head = file.read(24)
    if len(head) < 24 or head[:8] != PNG_SIGNATURE or head[12:16] != b"IHDR":
        raise PictureError(f"{path} is not a PNG file")
    return struct.unpack(">II", head[16:24])


def load(view, gds):
    if not gds.is_file():
        raise PictureError(f"{gds}: no such GDS file")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds} cannot be read as a layout: {error}")

    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise PictureError(f"{gds} holds {len(tops)} top cells ({names}), and a picture needs exactly one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{gds}: top cell {tops[0].name} has no shapes to draw")
    return box


def draw(gds: Path, out: Path, width_px: int = 800) -> None:
    gds, out = Path(gds), Path(out)
    if width_px < 1:
        raise PictureError(f"picture width must be at least 1 pixel, not {width_px}")
    properties = layer_properties()

    # view set-up
    view = lay.LayoutView()
    box = load(view, gds)
    try:
        view.load_layer_props(str(properties), True)
    except RuntimeError as error:
        raise PictureError(f"{properties} cannot be loaded: {error}")
    for key, value in VIEW_CONFIG.items():
        view.set_config(key, value)
    view.max_hier()

    # the margin is a fraction of each side, so the picture keeps the aspect ratio of the cell
    target = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    height_px = max(1, round(width_px * target.height() / target.width()))

    # render to a scratch file next to the target and move it into place only once it checks out,
    # to avoid leaving a partial picture behind
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        handle, scratch = tempfile.mkstemp(prefix=f".{out.stem}.", suffix=".png", dir=out.parent)
        os.close(handle)
    except OSError as error:
        raise PictureError(f"{out} cannot be written: {error}")
    scratch = Path(scratch)
    try:
        view.save_image_with_options(str(scratch), width_px, height_px, 0, OVERSAMPLING, 0, target, False)
        size = png_size(scratch)
        if size != (width_px, height_px):
            raise PictureError(f"KLayout drew {size[0]} x {size[1]} pixels, {width_px} x {height_px} were asked for")
        os.replace(scratch, out)
    except (RuntimeError, OSError) as error:
        raise PictureError(f"{out} cannot be written: {error}")
    finally:
        scratch.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wuvote.studies.picture")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    try:
        draw(Path(args.gds), Path(args.out), args.width)
    except (PictureError, OSError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
