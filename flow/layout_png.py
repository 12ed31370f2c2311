import pya

WIDTH = 800

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)

# Only the top cell's routing and grid are drawn, because the cells' own shapes would hide them.
view.min_hier_levels = 0
view.max_hier_levels = 1
view.set_config("inst-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

view.zoom_fit()
box = view.box()
height = int(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
print(f"wrote {png}, {WIDTH} x {height}")
