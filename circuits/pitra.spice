* Pitra top level

* The sequencer runs in Icarus through d_cosim. Its path is relative to the run
* folder, build/NAME/NAME/spec/BENCH/CORNER, because ngspice lowercases the
* netlist and an absolute path through a folder with capitals is then not found.
* A plain ngspice run must pass sequencer="..." in lowercase.
.subckt pitra VINP VINN VOUTP VOUTN VCM CLK PD RST_N READY VDDA VSSA VDDD VSSD
+ sequencer="../../../../../sequencer/pitra_sequencer.vvp"

* Analog core
Xcore VINP VINN VOUTP VOUTN VCM CLK PWR_EN AZ_HOLD VDDA VSSA pitra_core

* Sense the logic inputs
* The bridge thresholds are taken from ground, so VSSD must sit at 0 V.
Aseq_in [CLK PD RST_N] [clk_d pd_d rst_n_d] pitra_seq_in
.model pitra_seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

* Wake-up sequencer
Aseq [clk_d pd_d rst_n_d] [pwr_en_d az_hold_d ready_d] pitra_seq
.model pitra_seq d_cosim simulation="ivlng" sim_args=[{sequencer}] delay=10p

* Drive the buffer inputs
Aseq_out [pwr_en_d az_hold_d ready_d] [pwr_en_a az_hold_a ready_a] pitra_seq_out
.model pitra_seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=50p t_fall=50p

* Buffer PWR_EN
* light input stage on the bridge
XMpwr1n pwr_en_b pwr_en_a VSSD VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* twice the nMOS for a mid-supply trip
XMpwr1p pwr_en_b pwr_en_a VDDD VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* drives about 200 fF of core gates in 0.3 ns at ss
XMpwr2n PWR_EN pwr_en_b VSSD VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* twice the nMOS for equal edges
XMpwr2p PWR_EN pwr_en_b VDDD VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Buffer AZ_HOLD
* light input stage on the bridge
XMaz1n az_hold_b az_hold_a VSSD VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* twice the nMOS for a mid-supply trip
XMaz1p az_hold_b az_hold_a VDDD VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* drives about 200 fF of core gates in 0.3 ns at ss
XMaz2n AZ_HOLD az_hold_b VSSD VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* twice the nMOS for equal edges
XMaz2p AZ_HOLD az_hold_b VDDD VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Buffer READY
* light input stage on the bridge
XMrdy1n ready_b ready_a VSSD VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* twice the nMOS for a mid-supply trip
XMrdy1p ready_b ready_a VDDD VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pin load of some 50 fF, edge not critical
XMrdy2n READY ready_b VSSD VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* twice the nMOS for equal edges
XMrdy2p READY ready_b VDDD VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Estimated wire loads
* routes to the core and the pin, about 0.1 fF/um
Xw_pwr_en PWR_EN VSSA cparasitic c=20f
Xw_az_hold AZ_HOLD VSSA cparasitic c=20f
Xw_ready READY VSSA cparasitic c=10f
Xw_pwr_en_b pwr_en_b VSSA cparasitic c=2f
Xw_az_hold_b az_hold_b VSSA cparasitic c=2f
Xw_ready_b ready_b VSSA cparasitic c=2f

.ends pitra
