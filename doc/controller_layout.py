# Generates doc/controller_layout.png from the routed trim controller of the flow bench
# (build/flow, 6_final.gds): make controller-png
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import layout_png  # noqa: E402

# Layers and colours, bottom to top; the supply ring and stripes on TopMetal1 and TopMetal2 are outlines
LAYERS = [
    ((1, 0), 0x2e9e2e, 5),      # Activ
    ((5, 0), 0xd03020, 9),      # GatPoly
    ((8, 0), 0x3060e0, 2),      # Metal1
    ((10, 0), 0xa040c0, 3),     # Metal2
    ((30, 0), 0xe07000, 4),     # Metal3
    ((50, 0), 0x008080, 8),     # Metal4
    ((67, 0), 0xc0a000, 5),     # Metal5
    ((126, 0), 0x606060, 1),    # TopMetal1
    ((134, 0), 0x303030, 1),    # TopMetal2
]


def render(gds, png, size):
    layout_png.render(gds, png, size, layers=LAYERS, margin=1.0)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 800)
