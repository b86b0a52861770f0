# Cell layout build
import importlib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bucketvernier import design as designfile  # noqa: E402
from bucketvernier.layout.draw import Canvas  # noqa: E402


def fail(message):
    """Stop with status 1; KLayout ends a script that raises SystemExit with a message with status 0."""
    print(message, file=sys.stderr)
    sys.exit(1)

# Cell name to generator module
GENERATORS = {
    "trim": "bucketvernier.layout.trim",
    "stage_fall": "bucketvernier.layout.stage",
    "stage_rise": "bucketvernier.layout.stage",
    "arb_nand": "bucketvernier.layout.arbiter",
    "stage_fall_mc": "bucketvernier.layout.stage",
    "stage_rise_mc": "bucketvernier.layout.stage",
}


def build(design_path, out_dir, cells):
    sizes = designfile.load(design_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in cells:
        if name not in GENERATORS:
            fail(f"build: no generator for cell {name}")
        layout = Canvas.new_layout()
        module = importlib.import_module(GENERATORS[name])
        top = module.draw(layout, name, sizes)
        path = out_dir / f"{name}.gds"
        layout.write(str(path))
        box = top.dbbox()
        print(f"build: wrote {path} ({box.width():.2f} x {box.height():.2f} um)")


# Read the -rd variables that KLayout sets as globals; KLAYOUT_PATH must hold the kit's folder for SG13_dev
design_arg = globals().get("design", "design/coarse_tdc.toml")
out_arg = globals().get("out", "build/gds")
cells_arg = globals().get("cells", " ".join(GENERATORS)).split()
try:
    build(design_arg, out_arg, cells_arg)
except designfile.DesignError as error:
    print(f"build: {error}", file=sys.stderr)
    sys.exit(2)
