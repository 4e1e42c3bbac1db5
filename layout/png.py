# layout picture: klayout -zz -r layout/png.py -rd gds=build/layout/rosc_core.gds -rd png=doc/rosc_core_layout.png
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox()
view.zoom_box(box.enlarged(2, 2))
width = 1100
view.save_image(png, width, int(width * (box.height() + 4) / (box.width() + 4)))
