* Pitra top level, standard-cell sequencer

.subckt pitra VINP VINN VOUTP VOUTN VCM CLK PD RST_N READY VDDA VSSA VDDD VSSD

* Analog core
Xcore VINP VINN VOUTP VOUTN VCM CLK PWR_EN AZ_HOLD VDDA VSSA pitra_core

* Wake-up sequencer
* make sequencer synthesises it from the RTL into kit cells. A deck must include
* build/sequencer/pitra_sequencer_cells.spice, and the kit's cell netlists with the models.
Xseq CLK PD RST_N pwr_en_a az_hold_a ready_a VDDD VSSD pitra_sequencer

* Buffer PWR_EN
* light load on the sequencer cell
XMpwr1n pwr_en_b pwr_en_a VSSD VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* twice the nMOS for a mid-supply trip
XMpwr1p pwr_en_b pwr_en_a VDDD VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* drives about 200 fF of core gates in 0.3 ns at ss
XMpwr2n PWR_EN pwr_en_b VSSD VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* off in power-down, so L=0.2u for a quarter of the leakage; PWR_EN rises in 0.8 ns at ss_cold, untimed
XMpwr2p PWR_EN pwr_en_b VDDD VDDA sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Buffer AZ_HOLD
* light load on the sequencer cell
XMaz1n az_hold_b az_hold_a VSSD VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* off in power-down, so L=0.2u for a quarter of the leakage; AZ_HOLD has half a cycle to fall
XMaz1p az_hold_b az_hold_a VDDD VDDA sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* drives about 200 fF of core gates in 0.3 ns at ss
XMaz2n AZ_HOLD az_hold_b VSSD VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* twice the nMOS for equal edges
XMaz2p AZ_HOLD az_hold_b VDDD VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Buffer READY
* light load on the sequencer cell
XMrdy1n ready_b ready_a VSSD VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* twice the nMOS for a mid-supply trip
XMrdy1p ready_b ready_a VDDD VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pin load of some 50 fF, edge not critical
XMrdy2n READY ready_b VSSD VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* off in power-down, so L=0.2u for a quarter of the leakage; READY is untimed
XMrdy2p READY ready_b VDDD VDDA sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Estimated wire loads
* routes to the core and the pin, about 0.1 fF/um
Xw_pwr_en PWR_EN VSSA cparasitic c=20f
Xw_az_hold AZ_HOLD VSSA cparasitic c=20f
Xw_ready READY VSSA cparasitic c=10f
Xw_pwr_en_b pwr_en_b VSSA cparasitic c=2f
Xw_az_hold_b az_hold_b VSSA cparasitic c=2f
Xw_ready_b ready_b VSSA cparasitic c=2f
* sequencer outputs to the buffers beside it
Xw_pwr_en_a pwr_en_a VSSD cparasitic c=2f
Xw_az_hold_a az_hold_a VSSD cparasitic c=2f
Xw_ready_a ready_a VSSD cparasitic c=2f

.ends pitra
