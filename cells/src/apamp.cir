* All-pass inverter amplifier
.subckt apamp INP INN OUT IB VDDA VSSA
*.PININFO INP:I INN:I OUT:O IB:B VDDA:B VSSA:B

** bias and tail
XMPB IB IB VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=1 ; input diode, every current scales with IB
XMPT tail IB VDDA VDDA sg13_hv_pmos w=16u l=1u ng=4 m=1 ; tail at 4 IB (28 uA at the 7 uA bias)

** input pair and mirror
XM1 d1 INN tail tail sg13_hv_pmos w=80u l=0.5u ng=8 m=1 ; wide PMOS pair, weak inversion for GBW at low current
XM2 n1 INP tail tail sg13_hv_pmos w=80u l=0.5u ng=8 m=1 ; matched to XM1
XM3 d1 d1 VSSA VSSA sg13_hv_nmos w=8u l=0.5u ng=2 m=1 ; mirror diode, sets the second-stage gate near its operating VGS
XM4 n1 d1 VSSA VSSA sg13_hv_nmos w=8u l=0.5u ng=2 m=1 ; mirror output

** output stage
XM6 OUT n1 VSSA VSSA sg13_hv_nmos w=24u l=0.5u ng=6 m=1 ; 3x XM4 at 3x its current, so the systematic offset stays small
XM7 OUT IB VDDA VDDA sg13_hv_pmos w=24u l=1u ng=6 m=1 ; 6 IB source (42 uA), enough for the feedback resistor and R1 at full scale with XM6 still sinking
XRZ n1 nz VSSA rppd w=1u l=10u m=1 b=0 ; 2.6 kohm nulling resistor, 1 kohm above 1/gm of XM6, which puts the zero near 120 MHz
XCC nz OUT cap_cmim w=30u l=30u m=1 ; 1.35 pF Miller cap
.ends
