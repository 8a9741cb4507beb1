# A picture of a layout, from its GDS, with the kit's layer colours:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py
# reads build/gds/lagaz_comp.gds (the drawn comparator core) and writes doc/lagaz_comp_layout.png;
# with GDS and PNG set (make flow-plot), the routed controller's 6_final.gds and
# doc/lagaz_sar_layout.png.
import os
import pya

GDS = os.environ.get('GDS', 'build/gds/lagaz_comp.gds')
PNG = os.environ.get('PNG', 'doc/lagaz_comp_layout.png')
LYP = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.max_hier()
view.zoom_fit()
view.save_image(PNG, int(os.environ.get('WIDTH', '900')), int(os.environ.get('HEIGHT', '900')))
print('wrote', PNG)
