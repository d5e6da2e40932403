* Transmission gate

* Sizes are set per use: wn and wp are total widths, split into ngn and ngp fingers.
.subckt tgate A B EN ENB VDDA VSSA wn=10u wp=10u ngn=1 ngp=1
XMN A EN B VSSA sg13_hv_nmos w={wn} l=0.45u ng={ngn} m=1
XMP A ENB B VDDA sg13_hv_pmos w={wp} l=0.45u ng={ngp} m=1
.ends tgate
