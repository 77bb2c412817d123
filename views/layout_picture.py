import glob
import os
import sys

try:
    import pya as klayout
except ImportError:
    import klayout.lay as klayout

width = 880


def fail(message):
    sys.stderr.write("layout_picture: FAIL %s\n" % message)
    sys.exit(1)


# arguments
# klayout -zz -r passes them as -rd gds=FILE -rd out=FILE, and python as gds=FILE out=FILE
def arguments():
    given = {name: globals().get(name) for name in ("gds", "out", "cell")}
    if given["gds"] is None and given["out"] is None:
        for word in sys.argv[1:]:
            name, equals, value = word.partition("=")
            if not equals or name not in given:
                fail("unknown argument %s, expected gds=FILE out=FILE ?cell=NAME?" % word)
            given[name] = value
    for name in ("gds", "out"):
        if not given[name]:
            fail("no %s given" % name)
    given["cell"] = given["cell"] or "summer"
    return given


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.environ.get("PDK", "sky130A")
    found = sorted(glob.glob(os.path.join(root, kit, "libs.tech", "klayout", "tech", "*.lyp")))
    return found[0] if found else None


def main():
    given = arguments()
    if not os.path.isfile(given["gds"]):
        fail("no layout %s" % given["gds"])
    if os.path.exists(given["out"]):
        os.remove(given["out"])

    view = klayout.LayoutView()
    index = view.load_layout(given["gds"], True)
    layout = view.cellview(index).layout()
    cell = layout.cell(given["cell"])
    if cell is None:
        fail("%s holds no cell %s" % (given["gds"], given["cell"]))
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail("the cell %s in %s is empty" % (given["cell"], given["gds"]))
    view.cellview(index).cell = cell

    # without the kit's layer properties every layer is drawn in its default colour
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
    else:
        sys.stderr.write("layout_picture: note: no .lyp of the kit, default layer colours\n")

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    height = int(round(width * box.height() / box.width()))
    view.save_image(given["out"], width, height)
    if not os.path.isfile(given["out"]) or os.path.getsize(given["out"]) == 0:
        fail("KLayout wrote no picture %s" % given["out"])
    print("layout_picture: wrote %s, %d by %d pixels" % (given["out"], width, height))


main()
