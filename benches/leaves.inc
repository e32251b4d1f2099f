* mitwell leaf netlists
* A configuration replaces the leaves that it lists, and keeps the rest.
.include build/xschem/bias.spice
.include build/xschem/core.spice
.include build/xschem/fbnet.spice
.include build/xschem/buffer.spice
.include build/xschem/rstsw.spice
.include build/xschem/lshift.spice
