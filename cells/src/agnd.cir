* Class-AB AGND buffer
.subckt agnd VCM AGND IB VDDA VSSA
*.PININFO VCM:I AGND:O IB:B VDDA:B VSSA:B

** bias and tail
XMPB IB IB VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=1 ; input diode of the 10 uA bias
XMPT tail IB VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2 m=1 ; 20 uA tail

** error amplifier
XM1 d1 AGND tail tail sg13_hv_pmos w=100u l=0.5u ng=4 m=1 ; feedback input, subthreshold for gm (190 uS)
XM2 gn VCM tail tail sg13_hv_pmos w=100u l=0.5u ng=4 m=1 ; VCM input, a gate for the host
XM3 d1 d1 VSSA VSSA sg13_hv_nmos w=8u l=1u ng=1 m=1 ; mirror diode
XM4 gn d1 VSSA VSSA sg13_hv_nmos w=8u l=1u ng=1 m=1 ; mirror output
XMSK gn d1 VSSA VSSA sg13_hv_nmos w=8u l=1u ng=1 m=1 ; sinks the 10 uA that the class-AB branch adds at gn

** class-AB control
XMP3 gp IB VDDA VDDA sg13_hv_pmos w=5u l=1u ng=1 m=1 ; 12.5 uA into gp, of which XMCN takes about 2.7 uA and the floating pair the rest
XMABP gn vbp gp VDDA sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; floating PMOS, holds the gap between the output gates
XMABN gp vbn gn VSSA sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; floating NMOS, parallel to XMABP
XMPN vbn IB VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1 ; about 2.7 uA into the NMOS diode stack
XMDN2 vbn vbn yn VSSA sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; replica of XMABN
XMDN1 yn yn VSSA VSSA sg13_hv_nmos w=9u l=0.5u ng=1 m=1 ; replica of the output NMOS at 1/20 of its width
XMNP vbp yn VSSA VSSA sg13_hv_nmos w=9u l=0.5u ng=1 m=1 ; mirrors the stack current into the PMOS stack
XMDP1 yp yp VDDA VDDA sg13_hv_pmos w=13u l=0.5u ng=1 m=1 ; replica of the output PMOS at 1/11.5 of its width
XMDP2 vbp vbp yp VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1 ; replica of XMABP
XCBP vbp VDDA cap_cmim w=18u l=18u m=1 ; 0.49 pF holds vbp on VDDA at 10 MHz, so XMABP keeps gp on the rail
XCBN vbn VSSA cap_cmim w=18u l=18u m=1 ; 0.49 pF holds vbn on VSSA against the rail ripple in the XMPN current

** output and compensation
XMN AGND gn VSSA VSSA sg13_hv_nmos w=180u l=0.5u ng=12 m=1 ; sink, 94 uA quiescent
XMP AGND gp VDDA VDDA sg13_hv_pmos w=150u l=0.5u ng=12 m=1 ; source, 0.8x the sink width, so that its gate-drain overlap puts little AGND on gp
XRZN gn zn VSSA rppd w=1u l=12u m=1 b=0 ; 3.1 kohm zero resistor of the sink side, zero near 85 MHz
XCCN zn AGND cap_cmim w=22u l=22u m=1 ; 0.73 pF Miller cap of the sink side, sets the 40 MHz crossover
XCD AGND VSSA cap_cmim w=10u l=10u m=1 ; 0.15 pF local decap, 1.13 pF with XCBP and XCBN against the 2 pF allowance

** source-side Miller path
XCCP sa AGND cap_cmim w=13u l=13u m=1 ; 0.25 pF Miller cap of the source side, returned into gp through XMCN
XMCN gp vbn sa VSSA sg13_hv_nmos w=8u l=0.5u ng=2 m=1 ; common gate, 8 um for a low impedance at sa; gp has no capacitor to AGND, so rail ripple on gp draws no current through XCCP
XMCS sa yn VSSA VSSA sg13_hv_nmos w=9u l=0.5u ng=1 m=1 ; about 2.7 uA bias of XMCN, a copy of XMDN1
.ends
