* Capacitor network, one half

.subckt capnet BOT SUM OUT VCM P1E P1EB VDDA VSSA

* sampling capacitor, eight units
* Each unit is its own instance so that mismatch draws stay independent.
XCS1 SUM BOT cap_cmim w=9.1u l=9.1u $ unit, 125 fF
XCS2 SUM BOT cap_cmim w=9.1u l=9.1u $ unit
XCS3 SUM BOT cap_cmim w=9.1u l=9.1u $ unit
XCS4 SUM BOT cap_cmim w=9.1u l=9.1u $ unit
XCS5 SUM BOT cap_cmim w=9.1u l=9.1u $ unit
XCS6 SUM BOT cap_cmim w=9.1u l=9.1u $ unit
XCS7 SUM BOT cap_cmim w=9.1u l=9.1u $ unit
XCS8 SUM BOT cap_cmim w=9.1u l=9.1u $ unit

* feedback capacitor
XCF SUM OUT cap_cmim w=9.1u l=9.1u $ one unit for a gain of 8

* bottom-plate load
XCBP BOT VSSA cap_cmim w=21.55u l=21.55u $ 0.7 pF holds the common-mode feedback factor near 0.19

* output reset to VCM
XMNR OUT P1E VCM VSSA sg13_lv_nmos w=4u l=0.5u ng=1 m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 1.8 kohm worst, 0.6 ns into 0.33 pF at ss_cold
XMPR OUT P1EB VCM VDDA sg13_lv_pmos w=4u l=0.5u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice nMOS for the 0.65 V peak

* wire loads
XWSUM SUM VSSA cparasitic c=5f
XWBOT BOT VSSA cparasitic c=30f
XWOUT OUT VSSA cparasitic c=15f

.ends capnet
