* Pitra dead-zone bias

.subckt dzbias DZBP DZBN PWR_EN VDDR VDDA VSSA

* stage-3 replica string, eight times stage 3; the resistor takes what the replicas leave of VDDR
XMRP DZBP DZBP VDDR VDDA sg13_lv_pmos w=10.7u l=0.13u ng=2 ad=2.033p as=3.638p pd=11.46u ps=22.76u
XRREP DZBP DZBN VSSA rsil w=0.5u l=700u b=0
XMRN DZBN DZBN VSSA VSSA sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* minimum current from long devices, for the corners where the replicas leave nothing
XMMP DZBN VSSA VDDR VDDA sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMMN DZBP PWR_EN VSSA VSSA sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* hold the bias lines against the stage-2 switching
XCDP VDDR DZBP cap_cmim w=10u l=10u
XCDN DZBN VSSA cap_cmim w=10u l=10u
.ends dzbias
