# ------------------------------------------------------------------------------
# plot.py: pictures of the drawn cells for the datasheet
# ------------------------------------------------------------------------------

import argparse
import os
import struct
import sys
import zlib

import klayout.lay as lay


def add_comment(path, text):
    """Insert a tEXt chunk after the PNG header chunk."""
    with open(path, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise RuntimeError(f"{path}: not a PNG")
    body = b"Comment\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    with open(path, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="render a GDS cell to PNG")
    parser.add_argument("gds", nargs="?", default="build/layout/gds/core.gds")
    parser.add_argument("--out", default="doc/core.png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=420)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"plot: no layout at {args.gds}", file=sys.stderr)
        return 1
    layers = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.out, args.width, args.height)
    add_comment(args.out, f"made by layout/plot.py from {args.gds}")
    print(f"plot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
