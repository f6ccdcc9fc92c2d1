"""Puts a title strip over a PNG, for images drawn by tools without titles (the routed logic)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from PIL import Image, ImageDraw, ImageFont

STRIP = 28


def titled(src: Path, dst: Path, title: str) -> Path:
    if not title.strip():
        raise ValueError("empty title")
    image = Image.open(src).convert("RGB")
    out = Image.new("RGB", (image.width, image.height + STRIP), "white")
    out.paste(image, (0, STRIP))
    draw = ImageDraw.Draw(out)
    font = ImageFont.load_default(size=14)
    draw.text((8, 6), title, fill="black", font=font)
    dst.parent.mkdir(parents=True, exist_ok=True)
    out.save(dst, optimize=True)
    return dst


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("src", type=Path)
    ap.add_argument("dst", type=Path)
    ap.add_argument("--title", required=True)
    a = ap.parse_args(argv)
    print(f"wrote {titled(a.src, a.dst, a.title)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as err:
        print(f"png_title: FAILED: {err}", file=sys.stderr)
        sys.exit(1)
