#!/usr/bin/env python3
"""Render vr_core's layout to doc/vr_core_layout.png"""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/vr_core.gds"
PNG = ROOT / "doc/vr_core_layout.png"


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout")
    print(f"reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(PNG), 1400, 600)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
