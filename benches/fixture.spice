* Pitra bench fixture

* CLK driver: an inverter between the bench's clock source and the pin
.subckt tb_clkdrv IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP OUT IN VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends tb_clkdrv

* next-stage load: 0.5 pF sampled through a transmission gate in phase 2
.subckt tb_load OUT LD LDB VDD VSS
XMN OUT LD HOLD VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP OUT LDB HOLD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XCL HOLD VSS cap_cmim w=18.26u l=18.26u
.ends tb_load

* next-stage load clocks, inverted from one bench source
* LDB is one stage behind LD and lags it by about 25 ps at tt and up to 52 ps at
* the crossings. Into the gates of both loads the 10 to 90 % edges take about
* 100 ps at tt and up to 165 ps at ss.
.subckt tb_lddrv IN LD LDB VDD VSS
XMN1 LD IN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMP1 LD IN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
* wide, so that the extra stage keeps the skew under 60 ps at sf and 1.08 V
XMN2 MID IN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 MID IN VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN3 LDB MID VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP3 LDB MID VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends tb_lddrv
