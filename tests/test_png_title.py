import subprocess
import sys
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import png_title  # noqa: E402


def test_the_strip_sits_above_the_image(tmp_path):
    src = tmp_path / "a.png"
    Image.new("RGB", (120, 80), (255, 0, 0)).save(src)
    out = png_title.titled(src, tmp_path / "b.png", "CI of abc1234")
    image = Image.open(out)
    assert image.size == (120, 80 + png_title.STRIP)
    assert image.getpixel((60, png_title.STRIP + 40)) == (255, 0, 0)
    strip = [image.getpixel((x, y)) for x in range(120) for y in range(png_title.STRIP)]
    assert any(p != (255, 255, 255) for p in strip)


def test_a_missing_image_or_title_fails(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "scripts/png_title.py"), str(tmp_path / "none.png"),
                        str(tmp_path / "x.png"), "--title", "t"], capture_output=True, text=True)
    assert r.returncode == 1 and "FAILED" in r.stderr
    src = tmp_path / "a.png"
    Image.new("RGB", (10, 10)).save(src)
    with pytest.raises(ValueError):
        png_title.titled(src, tmp_path / "b.png", " ")
