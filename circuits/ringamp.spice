* Pitra ring amplifier half

.subckt ringamp IN OUT TRIM DZBP DZBN AZ AZB EN ENB VDDR VDDA VSSA

* stage 1, held at its trip point by the auto-zero
* L=0.3u keeps Vtn + |Vtp| near 0.86 V at ss_cold; wide, so the N1 pole sits near 250 MHz
XM1N N1 IN VSSA VSSA sg13_lv_nmos w=6u l=0.3u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM1P N1 IN VDDR VDDA sg13_lv_pmos w=15u l=0.3u ng=2 ad=2.85p as=5.1p pd=15.76u ps=31.36u
* diode load, stage-1 gain near 6 so its pole stays well above the tail-loop crossover
XMLN N1 N1 VSSA VSSA sg13_lv_nmos w=0.9u l=0.5u ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMLP N1 N1 VDDR VDDA sg13_lv_pmos w=2.25u l=0.5u ad=0.765p as=0.765p pd=5.18u ps=5.18u
* common-mode trim, as strong as M1N, so the CMFB can pull out the switch charge
XMTR N1 TRIM VSSA VSSA sg13_lv_nmos w=6u l=0.3u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* auto-zero of the summing node
* Wide for an auto-zero switch, because with a stage-1 gain of 6 a narrow one leaves a memory of the
* last sample after 12.5 ns. Its charge is the same every cycle, so only the output common mode sees it.
XMAZN IN AZ N1 VSSA sg13_lv_nmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMAZP IN AZB N1 VDDA sg13_lv_pmos w=2.4u l=0.5u ad=0.816p as=0.816p pd=5.48u ps=5.48u

* stage 2, self-biased halves around the dead-zone resistor
* wide, with a short resistor, so the resistor's own capacitance does not set the N2 pole
XM2P N2P N1 VDDR VDDA sg13_lv_pmos w=9u l=0.3u ad=3.06p as=3.06p pd=18.68u ps=18.68u
XM2N N2N N1 VSSA VSSA sg13_lv_nmos w=4.5u l=0.3u ad=1.53p as=1.53p pd=9.68u ps=9.68u

* dead-zone resistor, 5.6 kohm in three segments
* The outer segments hold stage 3 off near balance, and the middle one leaves the tail pair a small idle current.
XRDZ1 N2P TP VSSA rsil w=0.5u l=100u b=0
XRDZ2 TP TN VSSA rsil w=0.5u l=200u b=0
XRDZ3 TN N2N VSSA rsil w=0.5u l=100u b=0

* current added by the dead-zone bias; starved, so it adds no pull at the rails
XMBP X2P DZBP VDDR VDDA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMXP N2P N1 X2P VDDA sg13_lv_pmos w=0.45u l=0.3u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMXN N2N N1 X2N VSSA sg13_lv_nmos w=0.23u l=0.3u ad=0.0782p as=0.0782p pd=1.14u ps=1.14u
XMBN X2N DZBN VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* pass gates to stage 3 in phase 2; the hold devices keep stage 3 off in phase 1
* holding the resistor ends instead would put VDDR across it
XMPPP G3P ENB N2P VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPPN G3P EN N2P VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPNN G3N EN N2N VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPNP G3N ENB N2N VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHP G3P EN VDDR VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMHN G3N ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* stage 3, minimum length for its high threshold; slews and stops short of final
XM3P OUT G3P VDDR VDDA sg13_lv_pmos w=1.33u l=0.13u ad=0.4522p as=0.4522p pd=3.34u ps=3.34u
XM3N OUT G3N VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* tail pair on the resistor taps, the linear path for the last 100 mV
* Small, so the loop through it crosses near 60 MHz with about 60 degrees of phase margin;
* 20 % wider leaves a 1 mV bump that takes 3 ns to clear.
XM4P OUT TP S4P VDDA sg13_lv_pmos w=0.58u l=0.13u ad=0.1972p as=0.1972p pd=1.84u ps=1.84u
XM4N OUT TN S4N VSSA sg13_lv_nmos w=0.29u l=0.13u ad=0.0986p as=0.0986p pd=1.26u ps=1.26u
* enable the tail pair in phase 2 only, so it never fights the output reset
XMS4P S4P ENB VDDR VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS4N S4N EN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
XWN1 N1 VSSA cparasitic c=3f
XWN2P N2P VSSA cparasitic c=3f
XWN2N N2N VSSA cparasitic c=3f
XWTP TP VSSA cparasitic c=2f
XWTN TN VSSA cparasitic c=2f
XWOUT OUT VSSA cparasitic c=10f
.ends ringamp
