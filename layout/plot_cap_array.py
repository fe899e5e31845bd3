import os

import pya

# the lower end of the array: dummies, the first bitcells, the shields between them and the ends of both strips
view = pya.LayoutView()
view.load_layout("build/layout/cap_array.gds", "sg13g2")
view.load_layer_props(os.path.join(pya.Technology.technology_by_name("sg13g2").base_path(), "sg13g2.lyp"))
view.max_hier()
view.zoom_box(pya.DBox(-0.5, -0.5, 7.5, 20.5))
view.save_image("doc/plots/cap_array.png", 420, 1000)
