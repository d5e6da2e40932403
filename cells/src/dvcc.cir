* DVCC+ conveyor
.subckt dvcc Y1 Y2 X REF Z IB VDDA VSSA
*.PININFO Y1:I Y2:I X:B REF:I Z:O IB:B VDDA:B VSSA:B

** reference and cascode bias
XMB IB IB VDDA VDDA sg13_hv_pmos w=5u l=1u ng=5 m=1 ; diode for the 10 uA input, the unit of every tail
XMB1 vcn IB VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1 ; 2 uA for the cascode bias
XMB2 vcn vcn VSSA VSSA sg13_hv_nmos w=0.6u l=4u ng=1 m=1 ; long diode, VGS 1.13 V sets the NMOS cascodes
XMB4 vcp vcn VSSA VSSA sg13_hv_nmos w=0.6u l=4u ng=1 m=1 ; copies 2 uA to the PMOS cascode diode
XMB3 vcp vcp VDDA VDDA sg13_hv_pmos w=0.6u l=4u ng=1 m=1 ; long diode, VSG 1.6 V keeps the PMOS sources saturated

** split-tail input pairs
XMT1 s1 IB VDDA VDDA sg13_hv_pmos w=5u l=1u ng=5 m=1 ; 10 uA tail, one per input device
XMT2 s2 IB VDDA VDDA sg13_hv_pmos w=5u l=1u ng=5 m=1 ; 10 uA tail
XMT3 s3 IB VDDA VDDA sg13_hv_pmos w=5u l=1u ng=5 m=1 ; 10 uA tail
XMT4 s4 IB VDDA VDDA sg13_hv_pmos w=5u l=1u ng=5 m=1 ; 10 uA tail
XM1 a Y1 s1 s1 sg13_hv_pmos w=16u l=0.45u ng=2 m=1 ; Y1 input, near weak inversion (gm/Id 12) for gm and headroom
XM2 b Y2 s2 s2 sg13_hv_pmos w=16u l=0.45u ng=2 m=1 ; Y2 input, matched to XM1
XM3 b X s3 s3 sg13_hv_pmos w=16u l=0.45u ng=2 m=1 ; X feedback input
XM4 a REF s4 s4 sg13_hv_pmos w=16u l=0.45u ng=2 m=1 ; REF input
XR1 s1 s2 VSSA rppd w=0.5u l=54.22u m=1 b=0 ; 28 kohm degeneration widens the linear input range
XR2 s3 s4 VSSA rppd w=0.5u l=54.22u m=1 b=0 ; equal to XR1, so alpha and beta track

** cascoded mirror load
XML1 nb b VSSA VSSA sg13_hv_nmos w=8u l=2u ng=1 m=1 ; mirror diode side, long for matching and low offset
XML1C b vcn nb VSSA sg13_hv_nmos w=8u l=0.45u ng=1 m=1 ; cascode, raises the mirror output resistance
XML2 na b VSSA VSSA sg13_hv_nmos w=8u l=2u ng=1 m=1 ; mirror output, equal to XML1
XML2C a vcn na VSSA sg13_hv_nmos w=8u l=0.45u ng=1 m=1 ; cascode of the high-gain node a

** compensation
XCC X cm cap_cmim w=5.11u l=5.11u m=1 ; 40 fF Miller cap around the X stage
XRC cm a VSSA rppd w=0.5u l=38.65u m=1 b=0 ; 20 kohm zero resistor, moves the zero past the X pole

** X stage
XMPX px IB VDDA VDDA sg13_hv_pmos w=31u l=1u ng=31 m=1 ; 62 uA source, room for the X current into R2 at full swing
XMPXC X vcp px VDDA sg13_hv_pmos w=16u l=0.45u ng=2 m=1 ; cascode for source rejection
XMNXC X vcn nx VSSA sg13_hv_nmos w=24u l=0.45u ng=4 m=1 ; cascode of the sink
XMNX nx a VSSA VSSA sg13_hv_nmos w=12u l=0.45u ng=2 m=1 ; common-source driver, 580 uS gives rX near 25 ohm in the loop

** Z copy
XMPZ pz IB VDDA VDDA sg13_hv_pmos w=31u l=1u ng=31 m=1 ; equal to XMPX, so Z carries IX
XMPZC Z vcp pz VDDA sg13_hv_pmos w=16u l=0.45u ng=2 m=1 ; cascode, rZ above 1 Mohm
XMNZC Z vcn nz VSSA sg13_hv_nmos w=24u l=0.45u ng=4 m=1 ; cascode, equal to XMNXC
XMNZ nz a VSSA VSSA sg13_hv_nmos w=12u l=0.45u ng=2 m=1 ; copy of XMNX, gamma set by their match
.ends
