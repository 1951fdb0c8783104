"""Makes docs/letherm_ctrl_layout.png, the routed letherm_ctrl, from a finished flow: the flow's own
picture of the routed block (reports/.../final_routing.webp.png) scaled to 400 px and 32 colours. This script is
the PNG's generator.

  python3 docs/flow_png.py [FLOW_FOLDER]      (default build/flow, as `make flow` leaves it)
"""

import sys
from pathlib import Path

from PIL import Image  # pillow, which matplotlib installs

ROOT = Path(__file__).resolve().parent.parent


def main():
    flow = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/flow"
    source = flow / "reports/sky130hd/letherm_ctrl/base/final_routing.webp.png"
    if not source.is_file():
        raise SystemExit(f"{source}: missing (run make flow first)")
    image = Image.open(source).convert("RGB")
    image.thumbnail((400, 400))
    image.quantize(colors=32).save(ROOT / "docs/letherm_ctrl_layout.png", optimize=True)


if __name__ == "__main__":
    main()
