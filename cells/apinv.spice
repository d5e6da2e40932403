* All-pass inverter

* Open loop: the amplifier drives OUT, and FB is the far end of the feedback resistor
.subckt apinv_loop IN AGND OUT FB IB VDDA VSSA
XAMP AGND INN OUT IB VDDA VSSA apamp
XRIN IN INN VSSA rppd w=2u l=230u m=1 b=0
XRFB INN FB VSSA rppd w=2u l=230u m=1 b=0
.ends

* Closed loop: VINV = 2*AGND - VIN
.subckt apinv IN AGND OUT IB VDDA VSSA
XLOOP IN AGND OUT OUT IB VDDA VSSA apinv_loop
.ends
