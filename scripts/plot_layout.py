# Layout picture, run by scripts/plot_layout.sh through klayout -zz
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
print(f"plot_layout: wrote {png}")
