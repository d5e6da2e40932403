* R1 trim bank

* Unit resistor, the same 270 ohm as in rbank_f0
.subckt rbank_q_r1 A B VSSA
XR A B VSSA rppd w=2u l=1.83u b=0 m=1
.ends rbank_q_r1

* Binary groups of units
.subckt rbank_q_r2 A B VSSA
X1 A m VSSA rbank_q_r1
X2 m B VSSA rbank_q_r1
.ends rbank_q_r2

.subckt rbank_q_r4 A B VSSA
X1 A m VSSA rbank_q_r2
X2 m B VSSA rbank_q_r2
.ends rbank_q_r4

.subckt rbank_q_r8 A B VSSA
X1 A m VSSA rbank_q_r4
X2 m B VSSA rbank_q_r4
.ends rbank_q_r8

.subckt rbank_q_r16 A B VSSA
X1 A m VSSA rbank_q_r8
X2 m B VSSA rbank_q_r8
.ends rbank_q_r16

.subckt rbank_q_r32 A B VSSA
X1 A m VSSA rbank_q_r16
X2 m B VSSA rbank_q_r16
.ends rbank_q_r32

* One string of twice the R2 units (LSB = two units) keeps every switch at the B end,
* on VS2 (0.8 to 1.2 V). Two R2 banks in series would put half of the switches at the
* middle of R1, where the NMOS source swings up to 1.4 V and its resistance with it.
* The switches are half as wide as in rbank_f0 for the same 0.047 share at tt.
*
* The bank leads by 3 to 9 mrad at 1 MHz (6.3 mrad at code 15), mostly from the
* substrate capacitance of the longer rppd string.
.subckt rbank_q T B D0 D1 D2 D3 D4 DB0 DB1 DB2 DB3 DB4 VDDA VSSA

* segments, LSB first from B
XSEG0 B tap1 VSSA rbank_q_r2
XSEG1 tap1 tap2 VSSA rbank_q_r4
XSEG2 tap2 tap3 VSSA rbank_q_r8
XSEG3 tap3 tap4 VSSA rbank_q_r16
XSEG4 tap4 tap5 VSSA rbank_q_r32

* fixed part, 90 units
* Sized so that ss_cold and ff_hot keep the same spare codes at the ends, about
* two each, with the typical die at code 14. The conveyors' phase moves the macro's
* Q away from the ideal ratio of R1 to R2, so this follows simulation, not arithmetic.
XFIX0 tap5 fix1 VSSA rbank_q_r32
XFIX1 fix1 fix2 VSSA rbank_q_r32
XFIX2 fix2 fix3 VSSA rbank_q_r16
XFIX3 fix3 fix4 VSSA rbank_q_r8
XFIX4 fix4 T VSSA rbank_q_r2

* bypass switches, on while the bit is low, 5 um NMOS fingers
* 25 ohm for the 540 ohm LSB, halved per bit
XSW0 B tap1 DB0 D0 VDDA VSSA tgate wn=80u ngn=16 wp=2u ngp=1
XSW1 tap1 tap2 DB1 D1 VDDA VSSA tgate wn=40u ngn=8 wp=2u ngp=1
XSW2 tap2 tap3 DB2 D2 VDDA VSSA tgate wn=20u ngn=4 wp=2u ngp=1
XSW3 tap3 tap4 DB3 D3 VDDA VSSA tgate wn=10u ngn=2 wp=2u ngp=1
XSW4 tap4 tap5 DB4 D4 VDDA VSSA tgate wn=5u ngn=1 wp=2u ngp=1
.ends rbank_q
