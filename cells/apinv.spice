* All-pass inverter

* Unit resistor of both strings, 2.99 kohm
.subckt apinv_r A B VSSA
XR A B VSSA rppd w=2u l=23u m=1 b=0
.ends apinv_r

* Input resistor, ten units
.subckt apinv_rin A B VSSA
X1 A n1 VSSA apinv_r
X2 n1 n2 VSSA apinv_r
X3 n2 n3 VSSA apinv_r
X4 n3 n4 VSSA apinv_r
X5 n4 n5 VSSA apinv_r
X6 n5 n6 VSSA apinv_r
X7 n6 n7 VSSA apinv_r
X8 n7 n8 VSSA apinv_r
X9 n8 n9 VSSA apinv_r
X10 n9 B VSSA apinv_r
.ends apinv_rin

* Feedback resistor, eleven units
* The gain of 1.1 gives the all-pass numerator's s-term the excess damping that the
* conveyors add to the denominator's. Codes 15/15 need 1.10 to 1.12 over the corners.
.subckt apinv_rfb A B VSSA
X1 A n1 VSSA apinv_r
X2 n1 n2 VSSA apinv_r
X3 n2 n3 VSSA apinv_r
X4 n3 n4 VSSA apinv_r
X5 n4 n5 VSSA apinv_r
X6 n5 n6 VSSA apinv_r
X7 n6 n7 VSSA apinv_r
X8 n7 n8 VSSA apinv_r
X9 n8 n9 VSSA apinv_r
X10 n9 n10 VSSA apinv_r
X11 n10 B VSSA apinv_r
.ends apinv_rfb

* Open loop: the amplifier drives OUT, and FB is the far end of the feedback resistor
.subckt apinv_loop IN AGND OUT FB IB VDDA VSSA
XAMP AGND INN OUT IB VDDA VSSA apamp
XRIN IN INN VSSA apinv_rin
XRFB INN FB VSSA apinv_rfb
.ends apinv_loop

* Closed loop: VINV = AGND - 1.1 (VIN - AGND)
.subckt apinv IN AGND OUT IB VDDA VSSA
XLOOP IN AGND OUT OUT IB VDDA VSSA apinv_loop
.ends apinv
