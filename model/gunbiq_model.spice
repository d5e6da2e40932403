* Gunbiq behavioural cells

* DVCC+ as the Verilog-A element of model/dvcc.va, each figure from the dvcc bench.
* The bias cell's sink ends on a PMOS diode equal to the conveyor's own input diode
* (XMB), so that the reference sees the load it has in the macro.
.subckt dvcc_beh Y1 Y2 X REF Z IB VDDA VSSA
+ alpha=1 beta=1 alpha_pole=100e6 beta_pole=100e6 gamma=1 gamma_zero=40e6 gamma_pole=130e6
+ rx=60 rz=7e6 cy1=14f cy2=14f cz=30f
.model dvcc_element dvcc_va alpha={alpha} beta={beta} alpha_pole={alpha_pole} beta_pole={beta_pole}
+ gamma={gamma} gamma_zero={gamma_zero} gamma_pole={gamma_pole} rx={rx} rz={rz} cy1={cy1} cy2={cy2} cz={cz}
n1 Y1 Y2 X REF Z VSSA dvcc_element
XMB IB IB VDDA VDDA sg13_hv_pmos w=5u l=1u ng=5 m=1
.ends dvcc_beh

* Output buffer as a one-pole follower; the pole is the unity-gain frequency of its loop
* in the loop bench. INN is the buffer's own output in the macro, so it is left open.
.subckt obuf_beh INP INN OUT IB VDDA VSSA pole=20e6
ein lag VSSA INP VSSA 1
rlag lag hold 1k
* 0.159155 is 1/(2 pi), since the netlist parser knows no pi
clag hold VSSA {0.159155 / (1k * pole)}
eout OUT VSSA hold VSSA 1
XMPB IB IB VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=1
.ends obuf_beh
