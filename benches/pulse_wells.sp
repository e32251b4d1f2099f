* mitwell pulse response with the n-well junction load
.include benches/pulse.sp

* Load each section and segment well with its junction to the substrate
* The kit's Magic deck extracts no n-well junction, so the kit's junction
* model is placed on the well nodes of the schematic, sized as drawn.
xjunction_ws4 xdut.xsplit.xfbnet.ws4 0 ddnwpsub w=35.4u l=83.3u
xjunction_ws3 xdut.xsplit.xfbnet.ws3 0 ddnwpsub w=19.4u l=83.3u
xjunction_ws2 xdut.xsplit.xfbnet.ws2 0 ddnwpsub w=11.4u l=83.3u
xjunction_ws1 xdut.xsplit.xfbnet.ws1 0 ddnwpsub w=8.5u l=83.3u
xjunction_ws0 xdut.xsplit.xfbnet.ws0 0 ddnwpsub w=7.5u l=83.3u
xjunction_w1 xdut.xsplit.xfbnet.w1 0 ddnwpsub w=7.4u l=62.1u
xjunction_w2 xdut.xsplit.xfbnet.w2 0 ddnwpsub w=7.4u l=62.1u
xjunction_w3 xdut.xsplit.xfbnet.w3 0 ddnwpsub w=7.4u l=62.1u
xjunction_w4 xdut.xsplit.xfbnet.w4 0 ddnwpsub w=7.4u l=62.1u
xjunction_w5 xdut.xsplit.xfbnet.w5 0 ddnwpsub w=7.4u l=62.1u
xjunction_w6 xdut.xsplit.xfbnet.w6 0 ddnwpsub w=7.4u l=62.1u
xjunction_w7 xdut.xsplit.xfbnet.w7 0 ddnwpsub w=7.4u l=62.1u
xjunction_w8 xdut.xsplit.xfbnet.w8 0 ddnwpsub w=7.4u l=62.1u
.end
