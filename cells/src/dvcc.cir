* DVCC+ conveyor
.subckt dvcc Y1 Y2 X REF Z IB VDDA VSSA
*.PININFO Y1:I Y2:I X:B REF:I Z:O IB:B VDDA:B VSSA:B

** reference and cascode bias
XMB IB IB sb VDDA sg13_hv_pmos w=5u l=1u ng=5 m=1 ; diode for the 10 uA input, the unit of every PMOS source
XRB VDDA sb VDDA rppd w=0.5u l=48u m=1 b=0 ; 25 kohm, 0.25 V like every PMOS source, so the copies keep their ratio
XMB1 vcn IB sb1 VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1 ; 2 uA for the NMOS bias diode
XRB1 VDDA sb1 VDDA rppd w=0.5u l=240u m=1 b=0 ; 125 kohm, the same 0.25 V drop at 2 uA
XMB2 vcn vcn VSSA VSSA sg13_hv_nmos w=0.6u l=4u ng=1 m=1 ; long diode, the gate of the 2 uA bias sinks
XMB4 vcp vcn VSSA VSSA sg13_hv_nmos w=0.6u l=4u ng=1 m=1 ; copies 2 uA to the PMOS cascode diode
XMB3 vcp vcp VDDA VDDA sg13_hv_pmos w=0.6u l=6u ng=1 m=1 ; long diode, VSG near 1.8 V keeps the degenerated PMOS sources saturated
XMVS vcm IB svs VDDA sg13_hv_pmos w=4u l=1u ng=4 m=1 ; 8 uA into the VGS multiplier
XRVS VDDA svs VDDA rppd w=0.5u l=60u m=1 b=0 ; 31 kohm, the same 0.25 V drop at 8 uA
XMV vcnx vg VSSA VSSA sg13_hv_nmos w=7.2u l=0.6u ng=2 m=1 ; VGS multiplier device, at a low density so that vcnx falls and rises about 100 mV from tt to ff_hot and ss_cold, as the X stage needs
XRV1 vcnx vg VSSA rppd w=0.5u l=210u m=1 b=0 ; 109 kohm, with XRV2 sets vcnx to 1.56 VGS, the X and Z cascode gate
XRV2 vg VSSA VSSA rppd w=0.5u l=377u m=1 b=0 ; 196 kohm, 4 uA at one VGS
XRVM vcm vcnx VSSA rppd w=0.5u l=15.9u m=1 b=0 ; 8.3 kohm, lifts the mirror cascodes 66 mV above vcnx, for XML2 at ff_hot

** split-tail input pairs
XMT1 s1 IB st1 VDDA sg13_hv_pmos w=10u l=1u ng=8 m=1 ; 20 uA tail, one per input device; 16 uA left the pairs short of range at full scale at ss_cold
XRT1 VDDA st1 VDDA rppd w=0.5u l=24u m=1 b=0 ; 12.5 kohm degeneration, cuts the tail noise
XMT2 s2 IB st2 VDDA sg13_hv_pmos w=10u l=1u ng=8 m=1 ; 20 uA tail
XRT2 VDDA st2 VDDA rppd w=0.5u l=24u m=1 b=0 ; equal to XRT1
XMT3 s3 IB st3 VDDA sg13_hv_pmos w=10u l=1u ng=8 m=1 ; 20 uA tail
XRT3 VDDA st3 VDDA rppd w=0.5u l=24u m=1 b=0 ; equal to XRT1
XMT4 s4 IB st4 VDDA sg13_hv_pmos w=10u l=1u ng=8 m=1 ; 20 uA tail
XRT4 VDDA st4 VDDA rppd w=0.5u l=24u m=1 b=0 ; equal to XRT1
XM1 a Y1 s1 s1 sg13_hv_pmos w=26u l=0.45u ng=2 m=1 ; Y1 input, near weak inversion (gm/Id 12) for gm and headroom
XM2 b Y2 s2 s2 sg13_hv_pmos w=26u l=0.45u ng=2 m=1 ; Y2 input, matched to XM1
XM3 b X s3 s3 sg13_hv_pmos w=26u l=0.45u ng=2 m=1 ; X feedback input
XM4 a REF s4 s4 sg13_hv_pmos w=26u l=0.45u ng=2 m=1 ; REF input
XR1 s1 s2 VSSA rppd w=0.5u l=33.9u m=1 b=0 ; 17.6 kohm degeneration, 0.35 V of linear range at 20 uA tails
XR2 s3 s4 VSSA rppd w=0.5u l=33.9u m=1 b=0 ; equal to XR1, so alpha and beta track

** cascoded mirror load
XML1 nb b VSSA VSSA sg13_hv_nmos w=52u l=3u ng=4 m=1 ; mirror diode side, long for matching and flicker, twice the W/L of revision A for a VDSAT that leaves room on node a
XML1C b vcm nb VSSA sg13_hv_nmos w=26u l=0.45u ng=2 m=1 ; cascode, raises the mirror output resistance
XML2 na b VSSA VSSA sg13_hv_nmos w=52u l=3u ng=4 m=1 ; mirror output, equal to XML1
XML2C a vcm na VSSA sg13_hv_nmos w=26u l=0.45u ng=2 m=1 ; cascode of the high-gain node a

** compensation
XCC X cm cap_cmim w=12.11u l=12.11u m=1 ; 220 fF Miller cap, sized with X on the bank at code 31 and its wire; its current leaves X but not Z, so gamma leads by about the lag of alpha
XRC cm a VSSA rppd w=0.5u l=48.1u m=1 b=0 ; 25 kohm puts the zero on the X pole that R2 and the X load set, under the loop's crossover

** X stage
XMPX px pg spx VDDA sg13_hv_pmos w=25u l=1u ng=25 m=1 ; class-AB source, 15 uA quiescent, gate driven with a through the floating pair
XRPX VDDA spx VDDA rppd w=1u l=19.2u m=1 b=0 ; 5.0 kohm degeneration, 0.25 V like XRB, cuts the source noise that reaches Z
XMPXC X vcp px VDDA sg13_hv_pmos w=16u l=0.45u ng=2 m=1 ; cascode for source rejection
XMNXC X vcnx nx VSSA sg13_hv_nmos w=48u l=0.45u ng=8 m=1 ; wide cascode, low VDSAT leaves room for XRNX at X = 0.51 V
XMNX nx a snx VSSA sg13_hv_nmos w=48u l=0.5u ng=8 m=1 ; common-source driver, wide for flicker area and low VDSAT
XRNX snx VSSA VSSA rppd w=1u l=9u m=1 b=0 ; 2.3 kohm degeneration, cuts the driver noise copied into Z

** class-AB control
XMFS pg IB sfs VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1 ; 2 uA into pg, shared by the floating pair; 1, 4 and 8 uA each gave more THD at ss_cold
XRFS VDDA sfs VDDA rppd w=0.5u l=240u m=1 b=0 ; 125 kohm, equal to XRB1
XMFP a vfp pg VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; floating PMOS, 1 uA, holds the gap between pg and a
XMFN pg vfn a VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; floating NMOS, 1 uA, parallel to XMFP
XMFK a vcn VSSA VSSA sg13_hv_nmos w=0.6u l=4u ng=1 m=1 ; sinks the 2 uA of the floating pair from a, a copy of XMB2 with little capacitance on a
XMRP1 yp yp srp VDDA sg13_hv_pmos w=3.3u l=1u ng=3 m=1 ; replica of XMPX at 1/7.6 of its width, so XMPX runs at about 7.5x the 2 uA stack current
XRRP VDDA srp VDDA rppd w=0.5u l=72u m=1 b=0 ; 37.5 kohm, 7.5x XRPX
XMRP2 vfp vfp yp VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1 ; replica of XMFP at twice its width and current
XMRPK vfp vcn VSSA VSSA sg13_hv_nmos w=0.6u l=4u ng=1 m=1 ; 2 uA sink of the PMOS replica stack, a copy of XMB2
XMRNS vfn IB srn VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1 ; 2 uA into the NMOS replica stack
XRRNS VDDA srn VDDA rppd w=0.5u l=240u m=1 b=0 ; 125 kohm, equal to XRB1
XMRN2 vfn vfn yn VSSA sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; replica of XMFN at twice its width and current
XMRN1 yn yn srn1 VSSA sg13_hv_nmos w=6.4u l=0.5u ng=2 m=1 ; replica of XMNX at 1/7.5 of its width
XRRN srn1 VSSA VSSA rppd w=0.5u l=33.2u m=1 b=0 ; 17.3 kohm, 7.5x XRNX

** Z copy
XMPZ pz pg spz VDDA sg13_hv_pmos w=25u l=1u ng=25 m=1 ; equal to XMPX, so Z carries IX
XRPZ VDDA spz VDDA rppd w=1u l=19.2u m=1 b=0 ; equal to XRPX
XMPZC Z vcp pz VDDA sg13_hv_pmos w=16u l=0.45u ng=2 m=1 ; cascode, rZ above 1 Mohm
XMNZC Z vcnx nz VSSA sg13_hv_nmos w=48u l=0.45u ng=8 m=1 ; cascode, equal to XMNXC
XMNZ nz a snz VSSA sg13_hv_nmos w=48u l=0.5u ng=8 m=1 ; copy of XMNX, gamma set by their match
XRNZ snz VSSA VSSA rppd w=1u l=9u m=1 b=0 ; equal to XRNX
.ends
