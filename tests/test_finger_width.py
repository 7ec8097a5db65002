import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3}
LIMIT_UM = 10.0


def microns(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([un]?)", text.lower())
    if not match:
        raise ValueError(f"size {text!r} is not a number in metres")
    return float(match.group(1)) * SCALE[match.group(2)]


def finger_widths(text):
    """Instance name and W over ng of every kit MOS device, in um."""
    lines = [line.split("$")[0].split() for line in re.sub(r"\n\+", " ", text).splitlines()]
    lines = [words for words in lines if words and not words[0].startswith("*")]

    # a parameter takes its largest value anywhere in the file
    given = {}
    for words in lines:
        for key, value in (word.split("=", 1) for word in words if "=" in word):
            if not value.startswith("{"):
                given.setdefault(key, []).append(value)

    widths = []
    for words in lines:
        if not any(model in words for model in MOS):
            continue
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in settings:
            raise ValueError(f"{words[0]} has no w")
        width = settings["w"]
        if width.startswith("{"):
            name = width.strip("{}")
            if name not in given:
                raise ValueError(f"{words[0]}: parameter {name} has no value")
            width_um = max(microns(value) for value in given[name])
        else:
            width_um = microns(width)
        fingers = settings.get("ng", "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise ValueError(f"{words[0]}: ng={fingers} is not a count")
        widths.append((words[0], width_um / int(fingers)))
    if not widths:
        raise ValueError("no kit MOS device")
    return widths


@pytest.mark.parametrize("path", sorted((ROOT / "circuits").glob("*.spice")), ids=lambda path: path.name)
def test_fingers_within_model_range(path):
    text = path.read_text()
    if not any(model in text for model in MOS):
        return
    wide = [(name, width) for name, width in finger_widths(text) if width > LIMIT_UM]
    assert not wide, f"{path.name}: fingers over {LIMIT_UM} um: {wide}"


def test_known_case():
    widths = dict(finger_widths((CASES / "fingers_known.spice").read_text()))
    assert widths["xa"] == pytest.approx(5.0)
    assert widths["xb"] == pytest.approx(12.0)
    assert widths["xc"] == pytest.approx(4.0)
    assert widths["xd"] == pytest.approx(0.5)
    assert max(widths, key=widths.get) == "xb"


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        finger_widths((CASES / "fingers_garbled.spice").read_text())


def test_missing_width_fails():
    with pytest.raises(ValueError):
        finger_widths("xa d g s b sg13_lv_nmos l=0.13u\n")


def test_same_name_in_two_subcircuits():
    text = (".subckt one a\nxa a a a a sg13_lv_nmos w=12u l=1u\n.ends one\n"
            ".subckt two a\nxa a a a a sg13_lv_nmos w=1u l=1u\n.ends two\n")
    assert max(width for _, width in finger_widths(text)) == pytest.approx(12.0)
