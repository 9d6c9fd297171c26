#!/usr/bin/env python3
# OTA block bench on a schematic or extracted netlist

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "ota_block.sp"
SCHEMATIC_CC = "@c.xota.xcc.c1"


def main():
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # point the deck's probe and alter of Cc at its instance in this netlist
    # An extraction renames every device, and the GBW sweep must remove Cc itself.
    cc = blocks.mim_instance(netlist.read_text(), "hoisink_ota", "zc", "vss").lower()
    text = DECK.read_text()
    if SCHEMATIC_CC not in text:
        sys.exit(f"ota_block: {DECK.name} no longer names {SCHEMATIC_CC}")
    title, body = text.split("\n", 1)
    text = f"{title}\n.include {header}\n.include {netlist}\n{body}".replace(SCHEMATIC_CC, f"@c.xota.{cc}.c1")

    # run it and pass its figures on
    deck = folder / "ota_block_run.sp"
    deck.write_text(text)
    print(f"ota_block: Cc is {cc}", file=sys.stderr)
    try:
        print(blocks.run_ngspice(deck))
    except blocks.BlockError as error:
        sys.exit(f"ota_block: {error}")


if __name__ == "__main__":
    main()
