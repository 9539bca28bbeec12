* the controller's fb input, the largest load that the datasheet allows on fb
* outside the core: one gate and 5 fF of wire. The gate's output carries 1 fF
* of the cell's own wiring; with its junctions alone a sweep at fast hit NaN
xfb_n fb_sensed fb 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xfb_p fb_sensed fb vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xfb_wire fb 0 cparasitic c=5f
xfb_inner fb_sensed 0 cparasitic c=1f
* fb is low while the divider is held; without this guess the operating point
* at slow failed once fb carried the controller's input
.nodeset v(fb)=0
