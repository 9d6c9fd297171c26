"""Supply straps of every drawn block: at most 10 mV from a port to its devices at 12 mA."""

import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from primitives import Straps  # noqa: E402

LIMIT_OHM = 0.010 / 0.012
SCRIPTS = sorted(path for path in (ROOT / "layout").glob("hoisink_*.py"))


def test_met1_strap_along_the_decap():
    print("a 12 um met1 strap 400 um long reads 4.17 Ohm")
    straps = Straps("check")
    assert straps.add("strap", [("met1", 400, 12)]) == pytest.approx(4.1667, rel=1e-3)


def test_cuts_in_parallel():
    print("ten via4 cuts read 38 mOhm, a tenth of one")
    straps = Straps("check")
    assert straps.add("one", [("via4", 1)]) == pytest.approx(0.38)
    assert straps.add("ten", [("via4", 10)]) == pytest.approx(0.038)


def test_segments_add_in_series():
    print("met4 then via3 then met3 add up, whichever comes first")
    straps = Straps("check")
    forward = straps.add("forward", [("met4", 100, 10), ("via3", 2), ("met3", 50, 5)])
    backward = straps.add("backward", [("met3", 50, 5), ("via3", 2), ("met4", 100, 10)])
    assert forward == pytest.approx(0.47 + 1.705 + 0.47)
    assert backward == pytest.approx(forward)


@pytest.mark.parametrize("segment", [("met1", 10, 0), ("met1", -1, 2), ("via1", 0), ("met9", 1, 1)])
def test_garbled_segment_fails(segment):
    print(f"refusing {segment}")
    with pytest.raises((ValueError, KeyError)):
        Straps("check").add("bad", [segment])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for script in SCRIPTS:
        print(f"drawing {script.name}")
        subprocess.run([sys.executable, str(script), str(folder)], check=True, capture_output=True, text=True)
    return folder


def test_every_block_records_its_straps(drawn):
    gds = sorted(path.stem for path in drawn.glob("*.gds"))
    records = sorted(path.name[:-len(".straps.json")] for path in drawn.glob("*.straps.json"))
    print(f"cells {gds}, strap records {records}")
    assert gds and gds == records


def test_every_path_within_ten_millivolts(drawn):
    worst = []
    for record in sorted(drawn.glob("*.straps.json")):
        paths = json.loads(record.read_text())["ohm"]
        assert paths, f"{record.name} holds no path"
        for name, ohm in sorted(paths.items()):
            print(f"{record.name[:-len('.straps.json')]:16s} {name:40s} {1000 * ohm:7.1f} mOhm {12 * ohm:5.2f} mV")
            if ohm > LIMIT_OHM:
                worst.append((record.name, name, ohm))
    assert not worst, f"paths over {LIMIT_OHM:.3f} Ohm: {worst}"
