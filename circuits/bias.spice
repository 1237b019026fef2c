* Power switch, VCMB generator and power-down clamps

.subckt bias VDDA VDDR VCMB VOUTP VOUTN PWR_EN VSSA

* invert PWR_EN
XMNI ENB PWR_EN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ rail-to-rail logic
XMPI ENB PWR_EN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ rail-to-rail logic

* power switch
XMPW VDDR GATE VDDA VDDA sg13_lv_pmos w=5u l=0.2u ng=1 m=66 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ 66 fingers, 14 ohm at ss_hot, L=0.2u for about 1 uA leakage at ff_hot

* slew-limited gate drive
* The pull-down is a weak long nMOS, so the gate falls slowly through the Miller plateau
* and VDDR rises over tens of ns. The pull-up is strong to switch off at once.
XMPG GATE PWR_EN VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ turns the switch off in about 1 ns
XMNG GATE PWR_EN VSSA VSSA sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ few uA, sets the VDDR slew

* VCMB replica and its switch
XMPR VREP ENB VDDA VDDA sg13_lv_pmos w=8u l=0.2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ small drop, like VDDR at its load
XMPB VCMB VCMB VREP VDDA sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stage-1 pMOS replica
XMNB VCMB VCMB VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stage-1 nMOS replica
XCB VCMB VSSA cap_cmim w=12.9u l=12.9u $ 250 fF absorbs the refresh kicks

* power-down clamps
XMCR VDDR ENB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ discharges 4 pF in ns, sinks switch leakage
XMCB VCMB ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, holds VCMB at VSSA
XMCP VOUTP ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum size, shortest L leaks least at ff_hot
XMCN VOUTN ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum size, shortest L leaks least at ff_hot

.ends bias
