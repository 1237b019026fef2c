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
