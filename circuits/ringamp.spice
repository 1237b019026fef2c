* Pitra ring amplifier half

.subckt ringamp IN OUT TRIM DZBP DZBN AZ AZB EN ENB VDDR VDDA VSSA

* stage 1, held at its trip point by the auto-zero
* L=0.3u keeps Vtn + |Vtp| near 0.86 V at ss_cold and the N1 pole fast
XM1N N1 IN VSSA VSSA sg13_lv_nmos w=3u l=0.3u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM1P N1 IN VDDR VDDA sg13_lv_pmos w=7.5u l=0.3u ad=2.55p as=2.55p pd=15.68u ps=15.68u
* diode load, limits stage-1 gain so its pole stays above the loop crossover
XMLN N1 N1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMLP N1 N1 VDDR VDDA sg13_lv_pmos w=0.375u l=0.5u ad=0.1275p as=0.1275p pd=1.43u ps=1.43u
* common-mode trim, as strong as M1N, so the CMFB can pull out the switch charge
XMTR N1 TRIM VSSA VSSA sg13_lv_nmos w=3u l=0.3u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* auto-zero of the summing node; small, so its charge error stays near 1 fC
XMAZN IN AZ N1 VSSA sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAZP IN AZB N1 VDDA sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* stage 2, self-biased halves around the dead-zone resistor
* 8.3 kohm; its trip current sets the dead-zone drop
XM2P N2P N1 VDDR VDDA sg13_lv_pmos w=6u l=0.3u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XRDZ N2P N2N VSSA rsil w=0.5u l=600u b=0
XM2N N2N N1 VSSA VSSA sg13_lv_nmos w=3u l=0.3u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* current added by the dead-zone bias; starved, so it adds no pull at the rails
XMBP X2P DZBP VDDR VDDA sg13_lv_pmos w=2.67u l=0.13u ad=0.9078p as=0.9078p pd=6.02u ps=6.02u
XMXP N2P N1 X2P VDDA sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMXN N2N N1 X2N VSSA sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMBN X2N DZBN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pass gates to stage 3 in phase 2; the hold devices keep stage 3 off in phase 1
* holding the resistor ends instead would put VDDR across it
XMPPP G3P ENB N2P VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPPN G3P EN N2P VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPNN G3N EN N2N VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPNP G3N ENB N2N VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHP G3P EN VDDR VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMHN G3N ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* stage 3, minimum length for its high threshold
* small, so the slew overshoot stays inside what the loop can recover in time
XM3P OUT G3P VDDR VDDA sg13_lv_pmos w=1.33u l=0.13u ad=0.4522p as=0.4522p pd=3.34u ps=3.34u
XM3N OUT G3N VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
XWN1 N1 VSSA cparasitic c=3f
XWN2P N2P VSSA cparasitic c=3f
XWN2N N2N VSSA cparasitic c=3f
XWOUT OUT VSSA cparasitic c=10f
.ends ringamp
