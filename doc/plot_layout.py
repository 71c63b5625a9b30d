# Drawn first-integrator core

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["int1_rin", "int1_ota", "int1_array"]
GDS_FOLDER = "build/layout"
OUTPUT = "doc/int1_core_layout.png"
WIDTH_PX = 1000
GAP_UM = 12.0
NAME_HEIGHT_UM = 6.0
NAME_LAYER = db.LayerInfo(255, 0)


def main():
    # Check the inputs
    paths = [os.path.join(GDS_FOLDER, f"{cell}.gds") for cell in CELLS]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        sys.exit(f"plot_layout: missing {', '.join(missing)}; run 'make layout' first")

    # Copy the leaves side by side into one top cell
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("int1_core")
    name_layer = core.layer(NAME_LAYER)
    generator = db.TextGenerator.default_generator()
    x = 0.0
    for cell, path in zip(CELLS, paths):
        print(f"plot_layout: reading {path}")
        leaf = db.Layout()
        leaf.read(path)
        if leaf.cell(cell) is None:
            sys.exit(f"plot_layout: {path} has no cell {cell}")
        copy = core.create_cell(cell)
        copy.copy_tree(leaf.cell(cell))
        box = copy.dbbox()
        shift = db.DCplxTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(copy.cell_index(), shift))

        # Write the name under the leaf
        name = generator.text(cell, core.dbu, NAME_HEIGHT_UM / generator.dheight())
        name_box = name.bbox().to_dtype(core.dbu)
        name_x = x + (box.width() - name_box.width()) / 2 - name_box.left
        name_y = -2 * NAME_HEIGHT_UM - name_box.bottom
        name.move(round(name_x / core.dbu), round(name_y / core.dbu))
        top.shapes(name_layer).insert(name)
        print(f"plot_layout: placed {cell}, {box.width():.1f} x {box.height():.1f} um")
        x += box.width() + GAP_UM

    # Set up a headless view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    index = view.show_layout(core, False)
    view.active_cellview().cell = top
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties, index, True)
    else:
        print(f"plot_layout: no {properties}, using default colours")
        view.add_missing_layers()
    view.max_hier()

    # Show the names in solid black
    name_node = lay.LayerProperties()
    name_node.source = f"{NAME_LAYER.layer}/{NAME_LAYER.datatype}@{index + 1}"
    name_node.fill_color = 0x000000
    name_node.frame_color = 0x000000
    name_node.dither_pattern = 0
    view.insert_layer(view.end_layers(), name_node)

    # Render the picture
    frame = top.dbbox().enlarged(4.0, 4.0)
    height_px = round(WIDTH_PX * frame.height() / frame.width())
    view.save_image_with_options(OUTPUT, WIDTH_PX, height_px, 0, 1, 0, frame, False)
    print(f"plot_layout: wrote {OUTPUT}, {WIDTH_PX} x {height_px} px, {os.path.getsize(OUTPUT) // 1024} kB")


if __name__ == "__main__":
    main()
