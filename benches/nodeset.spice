* Gunbiq operating-point start

* Start the operating point near AGND on the filter's own nodes, because the loop
* through both conveyors has a DC gain of a few hundred and Newton wanders off otherwise.
.nodeset v(xdut.xcore.vf)={vcm} v(xdut.xcore.n2)={vcm} v(xdut.xcore.x1)={vcm} v(xdut.xcore.x2)={vcm}
.nodeset v(xdut.xcore.agnd)={vcm} v(xdut.xcore.vs1)={vcm} v(xdut.xcore.vs2)={vcm} v(xdut.xcore.vs3)={vcm}
.nodeset v(xdut.xcore.vinv)={vcm} v(vout)={vcm}
