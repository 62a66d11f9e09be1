# Layout plot of the sampling array
import pya

gds = globals()["gds"]
png = globals()["png"]

# draw every level, white background
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 520)
print(f"layout_png: wrote {png}")
