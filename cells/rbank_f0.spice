* R2/R3 trim bank

* Unit resistor, 270 ohm (one LSB), wide enough for matching
.subckt rbank_f0_r1 A B VSSA
XR A B VSSA rppd w=2u l=1.83u b=0 m=1
.ends rbank_f0_r1

* Binary groups of units
.subckt rbank_f0_r2 A B VSSA
X1 A m VSSA rbank_f0_r1
X2 m B VSSA rbank_f0_r1
.ends rbank_f0_r2

.subckt rbank_f0_r4 A B VSSA
X1 A m VSSA rbank_f0_r2
X2 m B VSSA rbank_f0_r2
.ends rbank_f0_r4

.subckt rbank_f0_r8 A B VSSA
X1 A m VSSA rbank_f0_r4
X2 m B VSSA rbank_f0_r4
.ends rbank_f0_r8

.subckt rbank_f0_r16 A B VSSA
X1 A m VSSA rbank_f0_r8
X2 m B VSSA rbank_f0_r8
.ends rbank_f0_r16

* The switched segments sit at the B (AGND) end. There the hv PMOS is held off by body
* effect and the NMOS conducts alone, with about 2.3 V of gate drive at 3.3 V. Every
* NMOS is scaled to its segment, so the on-resistance is the same share (0.047 at tt)
* of each segment, the string stays linear in the code and the 15 to 16 carry step is
* one LSB. The PMOS is kept at 2 um so that little of the rail reaches the string.
*
* The channel and junction capacitance of the switches, with the rppd substrate
* capacitance, give the bank a phase lead of 0.8 to 2.5 mrad at 1 MHz (1.8 mrad at
* code 15), which lowers Q slightly against the lag of the conveyors.
.subckt rbank_f0 T B D0 D1 D2 D3 D4 DB0 DB1 DB2 DB3 DB4 VDDA VSSA

* segments, LSB first from B
XSEG0 B tap1 VSSA rbank_f0_r1
XSEG1 tap1 tap2 VSSA rbank_f0_r2
XSEG2 tap2 tap3 VSSA rbank_f0_r4
XSEG3 tap3 tap4 VSSA rbank_f0_r8
XSEG4 tap4 tap5 VSSA rbank_f0_r16

* fixed part, 43 units
XFIX0 tap5 fix1 VSSA rbank_f0_r16
XFIX1 fix1 fix2 VSSA rbank_f0_r16
XFIX2 fix2 fix3 VSSA rbank_f0_r8
XFIX3 fix3 fix4 VSSA rbank_f0_r2
XFIX4 fix4 T VSSA rbank_f0_r1

* bypass switches, on while the bit is low, 5 um NMOS fingers
* 12.6 ohm for the 270 ohm LSB, halved per bit
XSW0 B tap1 DB0 D0 VDDA VSSA tgate wn=160u ngn=32 wp=2u ngp=1
XSW1 tap1 tap2 DB1 D1 VDDA VSSA tgate wn=80u ngn=16 wp=2u ngp=1
XSW2 tap2 tap3 DB2 D2 VDDA VSSA tgate wn=40u ngn=8 wp=2u ngp=1
XSW3 tap3 tap4 DB3 D3 VDDA VSSA tgate wn=20u ngn=4 wp=2u ngp=1
XSW4 tap4 tap5 DB4 D4 VDDA VSSA tgate wn=10u ngn=2 wp=2u ngp=1
.ends rbank_f0
