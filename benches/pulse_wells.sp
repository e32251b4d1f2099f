* mitwell pulse response with the n-well junction load
.include benches/pulse.sp

* Load each segment well with its junction to the substrate
* The kit's Magic deck extracts no n-well junction, so the kit's junction
* model is placed on the well nodes of the schematic, sized as drawn.
xjunction1 xdut.xsplit.xfbnet.w1 0 ddnwpsub w=6.4u l=98.8u
xjunction2 xdut.xsplit.xfbnet.w2 0 ddnwpsub w=6.4u l=98.8u
xjunction3 xdut.xsplit.xfbnet.w3 0 ddnwpsub w=6.4u l=98.8u
xjunction4 xdut.xsplit.xfbnet.w4 0 ddnwpsub w=6.4u l=98.8u
xjunction5 xdut.xsplit.xfbnet.w5 0 ddnwpsub w=6.4u l=98.8u
xjunction6 xdut.xsplit.xfbnet.w6 0 ddnwpsub w=6.4u l=98.8u
xjunction7 xdut.xsplit.xfbnet.w7 0 ddnwpsub w=6.4u l=98.8u
xjunction8 xdut.xsplit.xfbnet.w8 0 ddnwpsub w=6.4u l=98.8u
.end
