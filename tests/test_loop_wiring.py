"""The loop bench's wiring must match the top level, apart from its two breaks."""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]

# the loop copy splits FB and DRIVE and brings NBIAS and READY out as ports
JOIN = {"fb_div": "fb", "fb_ota": "fb", "drive_stage": "drive", "drive_sink": "drive",
        "nbias": "nbias", "ready": "ready"}


def body(path, name):
    """Return the element lines of one subcircuit, nets lower-cased and joined."""
    text = path.read_text()
    match = re.search(rf"^\.subckt {name}\b.*?$(.*?)^\.ends", text, re.M | re.S)
    assert match, f"{path} has no subcircuit {name}"
    lines = set()
    for line in match.group(1).splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = [JOIN.get(word.lower(), word.lower()) for word in line.split()]
        lines.add(" ".join(words))
    return lines


def test_loop_copy_matches_top():
    print("comparing benches/loop_wiring.spice with cells/hoisink.spice")
    top = body(ROOT / "cells" / "hoisink.spice", "hoisink")
    loop = body(ROOT / "benches" / "loop_wiring.spice", "hoisink_loop")
    assert top == loop, f"only in the top: {top - loop}, only in the loop copy: {loop - top}"


def test_a_changed_line_is_seen(tmp_path):
    print("checking that a changed wire load shows up")
    text = (ROOT / "cells" / "hoisink.spice").read_text().replace("Cw_out out VSS 30f", "Cw_out out VSS 60f")
    changed = tmp_path / "hoisink.spice"
    changed.write_text(text)
    assert body(changed, "hoisink") != body(ROOT / "benches" / "loop_wiring.spice", "hoisink_loop")
