* Mode and trim decoder

* Pin buffer: weak pull-down, then two inverters
.subckt ctl_pin PIN OUT OUTB VDDA VSSA

* pull-down stack, about 0.9 uA with the pin held at the rail
XPD1 PIN VDDA pd1 VSSA sg13_hv_nmos w=0.3u l=24u ng=1 m=1
XPD2 pd1 VDDA pd2 VSSA sg13_hv_nmos w=0.3u l=24u ng=1 m=1
XPD3 pd2 VDDA pd3 VSSA sg13_hv_nmos w=0.3u l=24u ng=1 m=1
XPD4 pd3 VDDA pd4 VSSA sg13_hv_nmos w=0.3u l=24u ng=1 m=1
XPD5 pd4 VDDA VSSA VSSA sg13_hv_nmos w=0.3u l=24u ng=1 m=1

* complement, then true, PMOS twice the NMOS for a threshold near mid-rail
XN1 OUTB PIN VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XP1 OUTB PIN VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XN2 OUT OUTB VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XP2 OUT OUTB VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 m=1
.ends ctl_pin

* Two-input NAND, series NMOS doubled
.subckt ctl_nand A B Y VDDA VSSA
XNA Y A mid VSSA sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XNB mid B VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XPA Y A VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XPB Y B VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 m=1
.ends ctl_nand

* Inverter
.subckt ctl_inv A Y VDDA VSSA
XN Y A VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XP Y A VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 m=1
.ends ctl_inv

.subckt ctl SEL1 SEL2 SEL3 NEG2 F0 F1 F2 F3 F4 Q0 Q1 Q2 Q3 Q4
+ S1 S1B S2P S2PB S2N S2NB S2G S2GB S3 S3B
+ FD0 FD1 FD2 FD3 FD4 FDB0 FDB1 FDB2 FDB3 FDB4
+ QD0 QD1 QD2 QD3 QD4 QDB0 QDB1 QDB2 QDB3 QDB4 VDDA VSSA

* VS1 and VS3 selects
XSEL1 SEL1 S1 S1B VDDA VSSA ctl_pin
XSEL3 SEL3 S3 S3B VDDA VSSA ctl_pin

* VS2 select: AGND unless SEL2, then VIN or, with NEG2, the inverted input.
* Internal nets must not reuse a port name in any case, because ngspice folds case: a
* net called neg2 would join the NEG2 pin and latch it high through its own buffer.
XSEL2 SEL2 S2GB S2G VDDA VSSA ctl_pin
XNEG2 NEG2 minus minusb VDDA VSSA ctl_pin
XNANDP S2GB minusb S2PB VDDA VSSA ctl_nand
XINVP S2PB S2P VDDA VSSA ctl_inv
XNANDN S2GB minus S2NB VDDA VSSA ctl_nand
XINVN S2NB S2N VDDA VSSA ctl_inv

* f0 code
XF0 F0 FD0 FDB0 VDDA VSSA ctl_pin
XF1 F1 FD1 FDB1 VDDA VSSA ctl_pin
XF2 F2 FD2 FDB2 VDDA VSSA ctl_pin
XF3 F3 FD3 FDB3 VDDA VSSA ctl_pin
XF4 F4 FD4 FDB4 VDDA VSSA ctl_pin

* Q code
XQ0 Q0 QD0 QDB0 VDDA VSSA ctl_pin
XQ1 Q1 QD1 QDB1 VDDA VSSA ctl_pin
XQ2 Q2 QD2 QDB2 VDDA VSSA ctl_pin
XQ3 Q3 QD3 QDB3 VDDA VSSA ctl_pin
XQ4 Q4 QD4 QDB4 VDDA VSSA ctl_pin
.ends ctl
