* Beta-multiplier reference
.subckt bias IB_D1 IB_D2 IB_OB IB_AP IB_AG VDDA VSSA
*.PININFO IB_D1:B IB_D2:B IB_OB:B IB_AP:B IB_AG:B VDDA:B VSSA:B

** beta multiplier
XM1 vn vn VSSA VSSA sg13_hv_nmos w=10u l=2u ng=2 m=1 ; unit device of the multiplier
XM2 vp vn vs VSSA sg13_hv_nmos w=40u l=2u ng=8 m=1 ; 4x XM1, its VGS gap sets the current across XR
XR vs VSSA VSSA rppd w=2u l=78.5u m=1 b=0 ; 10 kohm rppd, 10 uA at typical
XM3 vp vp VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2 m=1 ; PMOS mirror diode
XM4 vn vp VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2 m=1 ; PMOS mirror, equal to XM3

** start-up
XMS3 su VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=40u ng=1 m=1 ; weak pull-up, about 1 uA
XMS2 su vn VSSA VSSA sg13_hv_nmos w=2u l=1u ng=1 m=1 ; pulls su low once vn rises
XMS1 vp su VSSA VSSA sg13_hv_nmos w=1u l=1u ng=1 m=1 ; kicks vp low at zero current, off once running

** output cascode bias
XMC3 vc vp VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 m=1 ; half of XM3, 5 uA
XMC2 vc vc yc VSSA sg13_hv_nmos w=5u l=1u ng=1 m=1 ; cascode gate diode
XMC1 yc yc VSSA VSSA sg13_hv_nmos w=5u l=2u ng=1 m=1 ; stacked diode, keeps the output sinks saturated

** cascoded current sinks
XMO1 m1 vn VSSA VSSA sg13_hv_nmos w=10u l=2u ng=2 m=1 ; 10 uA to DVCC1
XMK1 IB_D1 vc m1 VSSA sg13_hv_nmos w=10u l=1u ng=2 m=1 ; cascode, output current held against the rail
XMO2 m2 vn VSSA VSSA sg13_hv_nmos w=10u l=2u ng=2 m=1 ; 10 uA to DVCC2
XMK2 IB_D2 vc m2 VSSA sg13_hv_nmos w=10u l=1u ng=2 m=1 ; cascode
XMO3 m3 vn VSSA VSSA sg13_hv_nmos w=10u l=2u ng=2 m=1 ; 10 uA to the output buffer
XMK3 IB_OB vc m3 VSSA sg13_hv_nmos w=10u l=1u ng=2 m=1 ; cascode
XMO4 m4 vn VSSA VSSA sg13_hv_nmos w=10u l=2u ng=2 m=1 ; 10 uA to the AGND buffer
XMK4 IB_AG vc m4 VSSA sg13_hv_nmos w=10u l=1u ng=2 m=1 ; cascode
XMO5 m5 vn VSSA VSSA sg13_hv_nmos w=7u l=2u ng=2 m=1 ; 7 uA to the all-pass inverter
XMK5 IB_AP vc m5 VSSA sg13_hv_nmos w=7u l=1u ng=2 m=1 ; cascode
.ends
