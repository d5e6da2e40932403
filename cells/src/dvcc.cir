* DVCC+ conveyor
.subckt dvcc Y1 Y2 X REF Z IB VDDA VSSA
*.PININFO Y1:I Y2:I X:B REF:I Z:O IB:B VDDA:B VSSA:B

** reference and cascode bias
XMB IB IB sb VDDA sg13_hv_pmos w=5u l=1u ng=5 m=1 ; diode for the 10 uA input, the unit of every PMOS source
XRB VDDA sb VDDA rppd w=0.5u l=48u m=1 b=0 ; 25 kohm, 0.25 V like every PMOS source, so the copies keep their ratio
XMB1 vcnx IB sb1 VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1 ; 2 uA for the cascode bias
XRB1 VDDA sb1 VDDA rppd w=0.5u l=240u m=1 b=0 ; 125 kohm, the same 0.25 V drop at 2 uA
XRCX vcnx vcn VSSA rppd w=0.5u l=57.7u m=1 b=0 ; 30 kohm, lifts the X-stage cascodes by 60 mV toward the XRNX drop that the drivers stand on
XMB2 vcn vcn VSSA VSSA sg13_hv_nmos w=0.6u l=4u ng=1 m=1 ; long diode, VGS 1.13 V sets the mirror cascodes
XMB4 vcp vcn VSSA VSSA sg13_hv_nmos w=0.6u l=4u ng=1 m=1 ; copies 2 uA to the PMOS cascode diode
XMB3 vcp vcp VDDA VDDA sg13_hv_pmos w=0.6u l=6u ng=1 m=1 ; long diode, VSG near 1.8 V keeps the degenerated PMOS sources saturated

** split-tail input pairs
XMT1 s1 IB st1 VDDA sg13_hv_pmos w=8u l=1u ng=8 m=1 ; 16 uA tail, one per input device
XRT1 VDDA st1 VDDA rppd w=0.5u l=30u m=1 b=0 ; 15.6 kohm degeneration, cuts the tail noise
XMT2 s2 IB st2 VDDA sg13_hv_pmos w=8u l=1u ng=8 m=1 ; 16 uA tail
XRT2 VDDA st2 VDDA rppd w=0.5u l=30u m=1 b=0 ; equal to XRT1
XMT3 s3 IB st3 VDDA sg13_hv_pmos w=8u l=1u ng=8 m=1 ; 16 uA tail
XRT3 VDDA st3 VDDA rppd w=0.5u l=30u m=1 b=0 ; equal to XRT1
XMT4 s4 IB st4 VDDA sg13_hv_pmos w=8u l=1u ng=8 m=1 ; 16 uA tail
XRT4 VDDA st4 VDDA rppd w=0.5u l=30u m=1 b=0 ; equal to XRT1
XM1 a Y1 s1 s1 sg13_hv_pmos w=26u l=0.45u ng=2 m=1 ; Y1 input, near weak inversion (gm/Id 12) for gm and headroom
XM2 b Y2 s2 s2 sg13_hv_pmos w=26u l=0.45u ng=2 m=1 ; Y2 input, matched to XM1
XM3 b X s3 s3 sg13_hv_pmos w=26u l=0.45u ng=2 m=1 ; X feedback input
XM4 a REF s4 s4 sg13_hv_pmos w=26u l=0.45u ng=2 m=1 ; REF input
XR1 s1 s2 VSSA rppd w=0.5u l=33.9u m=1 b=0 ; 17.6 kohm degeneration, the same 0.28 V linear range at 16 uA tails
XR2 s3 s4 VSSA rppd w=0.5u l=33.9u m=1 b=0 ; equal to XR1, so alpha and beta track

** cascoded mirror load
XML1 nb b VSSA VSSA sg13_hv_nmos w=13u l=2u ng=1 m=1 ; mirror diode side, long for matching and low offset
XML1C b vcn nb VSSA sg13_hv_nmos w=13u l=0.45u ng=1 m=1 ; cascode, raises the mirror output resistance
XML2 na b VSSA VSSA sg13_hv_nmos w=13u l=2u ng=1 m=1 ; mirror output, equal to XML1
XML2C a vcn na VSSA sg13_hv_nmos w=13u l=0.45u ng=1 m=1 ; cascode of the high-gain node a

** compensation
XCC X cm cap_cmim w=8.16u l=8.16u m=1 ; 100 fF Miller cap, splits the node-a and X poles for 0.1% follower overshoot
XRC cm a VSSA rppd w=0.5u l=38.65u m=1 b=0 ; 20 kohm zero resistor, moves the zero past the X pole

** X stage
XMPX px IB spx VDDA sg13_hv_pmos w=25u l=1u ng=25 m=1 ; 50 uA source, 37.5 uA at ss_cold, above the 31 uA full-scale X current
XRPX VDDA spx VDDA rppd w=1u l=19.2u m=1 b=0 ; 5.0 kohm degeneration, 0.25 V like XRB, cuts the source noise that reaches Z
XMPXC X vcp px VDDA sg13_hv_pmos w=16u l=0.45u ng=2 m=1 ; cascode for source rejection
XMNXC X vcnx nx VSSA sg13_hv_nmos w=48u l=0.45u ng=8 m=1 ; wide cascode, low VDSAT leaves room for XRNX at X = 0.51 V
XMNX nx a snx VSSA sg13_hv_nmos w=48u l=0.5u ng=8 m=1 ; common-source driver, wide for flicker area and low VDSAT
XRNX snx VSSA VSSA rppd w=1u l=9u m=1 b=0 ; 2.3 kohm degeneration, cuts the driver noise copied into Z

** Z copy
XMPZ pz IB spz VDDA sg13_hv_pmos w=25u l=1u ng=25 m=1 ; equal to XMPX, so Z carries IX
XRPZ VDDA spz VDDA rppd w=1u l=19.2u m=1 b=0 ; equal to XRPX
XMPZC Z vcp pz VDDA sg13_hv_pmos w=16u l=0.45u ng=2 m=1 ; cascode, rZ above 1 Mohm
XMNZC Z vcnx nz VSSA sg13_hv_nmos w=48u l=0.45u ng=8 m=1 ; cascode, equal to XMNXC
XMNZ nz a snz VSSA sg13_hv_nmos w=48u l=0.5u ng=8 m=1 ; copy of XMNX, gamma set by their match
XRNZ snz VSSA VSSA rppd w=1u l=9u m=1 b=0 ; equal to XRNX
.ends
