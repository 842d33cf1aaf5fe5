# Design file variants for tests

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "tsense256.toml"


def variant(tmp_path, old, new):
    """Write a copy of the design file with one piece of text changed."""
    text = DESIGN.read_text()
    assert old in text, f"{old!r} is not in the design file"
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new, 1))
    return path
