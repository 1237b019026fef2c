* Pitra analog core

.subckt pitra_core VINP VINN VOUTP VOUTN VCM CLK PWR_EN AZ_HOLD VDDA VSSA

* clock phases
Xclk CLK PWR_EN AZ_HOLD P1 P1B P1E P1EB P2 P2B AZ AZB EN ENB HOLD HOLDB VDDA VSSA clkgen

* power switch, VCMB and power-down clamps
Xbias VDDA VDDR VCMB VOUTP VOUTN PWR_EN VSSA bias
Xdz DZBP DZBN PWR_EN VDDR VDDA VSSA dzbias

* input switches and bottom-plate short
Xsamp VINP VINN BOTP BOTN P1 P1B P2 P2B VDDA VSSA sampler

* positive half
Xcapp BOTP SUMP VOUTP VCM P1E P1EB VDDA VSSA capnet
Xrap SUMP VOUTP TRIM DZBP DZBN AZ AZB EN ENB VDDR VDDA VSSA ringamp

* negative half
Xcapn BOTN SUMN VOUTN VCM P1E P1EB VDDA VSSA capnet
Xran SUMN VOUTN TRIM DZBP DZBN AZ AZB EN ENB VDDR VDDA VSSA ringamp

* common-mode feedback
Xcm VOUTP VOUTN TRIM VCM VCMB P1 P1B P2 P2B HOLD HOLDB VDDA VSSA cmfb

* VDDR decoupling, 4 pF; it carries the stage-3 slewing charge
XCD1 VDDR VSSA cap_cmim w=25.8u l=25.8u
XCD2 VDDR VSSA cap_cmim w=25.8u l=25.8u
XCD3 VDDR VSSA cap_cmim w=25.8u l=25.8u
XCD4 VDDR VSSA cap_cmim w=25.8u l=25.8u

* wire loads, about 0.1 fF/um of route between the blocks
XWP1 P1 VSSA cparasitic c=15f
XWP1B P1B VSSA cparasitic c=15f
XWP2 P2 VSSA cparasitic c=15f
XWP2B P2B VSSA cparasitic c=15f
XWP1E P1E VSSA cparasitic c=10f
XWP1EB P1EB VSSA cparasitic c=10f
XWAZ AZ VSSA cparasitic c=8f
XWAZB AZB VSSA cparasitic c=8f
XWEN EN VSSA cparasitic c=8f
XWENB ENB VSSA cparasitic c=8f
XWTRIM TRIM VSSA cparasitic c=6f
XWDZP DZBP VSSA cparasitic c=6f
XWDZN DZBN VSSA cparasitic c=6f
XWOUTP VOUTP VSSA cparasitic c=10f
XWOUTN VOUTN VSSA cparasitic c=10f
XWBOTP BOTP VSSA cparasitic c=10f
XWBOTN BOTN VSSA cparasitic c=10f
.ends pitra_core
