import io
from pathlib import Path

from PIL import Image, PngImagePlugin

from .errors import InputError

COLORS = 256


def save(figure, path, software):
    """Write a Matplotlib figure as a palette PNG, about a third of the size of a full-colour one."""
    path = Path(path)
    if not path.parent.is_dir():
        raise InputError(f"{path}: folder {path.parent} does not exist")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", software)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=COLORS).save(path, format="png", optimize=True, pnginfo=info)
    return path
