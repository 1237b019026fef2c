* Pitra ring amplifier operating points

.include circuits/pitra_core.spice
.include benches/fixture.spice

* supplies and references
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VCMS vcms 0 {vdd/2}
RCM vcms vcm 50

* clock, four cycles from phase 1, then held high from 112.5 ns to the end
* The hold keeps the ring amplifier in amplify long enough for stage 3 to reach its idle state.
VCKS cks 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0 25n 0 25.1n {vdd} 37.5n {vdd} 37.6n 0 50n 0 50.1n {vdd}
+ 62.5n {vdd} 62.6n 0 75n 0 75.1n {vdd} 87.5n {vdd} 87.6n 0 100n 0 100.1n {vdd} 112.5n {vdd} 112.6n 0)
XCKD cks clk vdda vssa tb_clkdrv

* logic levels of an awake stage
VPWR pwr_en 0 {vdd}
VAZH az_hold 0 0

* zero input at mid-supply
VINS vins 0 {vdd/2}
RINP vins vinp 50
RINN vins vinn 50

* device under test
XDUT vinp vinn voutp voutn vcm clk pwr_en az_hold vdda vssa pitra_core

* next-stage loads, sampling in each phase 2 and through the hold
* The driver inverts the source and delays it by about 0.1 ns, so the closing edges lead by that much.
VLDS lds 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 24.8n 0 24.9n {vdd} 38n {vdd} 38.1n 0 49.8n 0 49.9n {vdd}
+ 63n {vdd} 63.1n 0 74.8n 0 74.9n {vdd} 88n {vdd} 88.1n 0 99.8n 0 99.9n {vdd} 113n {vdd} 113.1n 0)
XLDD lds ld ldb vdda vssa tb_lddrv
XLP voutp ld ldb vdda vssa tb_load
XLN voutn ld ldb vdda vssa tb_load

.control
set num_threads=1
option method=gear reltol=1e-4

* save the probed devices of the positive half and the dead-zone bias string
save v(xdut.vddr) v(xdut.vcmb) v(xdut.sump) v(voutp) v(voutn) i(VDDA)
save v(xdut.xrap.n2p) v(xdut.xrap.n2n) v(xdut.xrap.g3p) v(xdut.xrap.g3n)
save @n.xdut.xrap.xm1n.nsg13_lv_nmos[ids] @n.xdut.xrap.xm1p.nsg13_lv_pmos[ids]
save @n.xdut.xrap.xmlp.nsg13_lv_pmos[ids]
save @n.xdut.xrap.xm2p.nsg13_lv_pmos[ids] @n.xdut.xrap.xm2n.nsg13_lv_nmos[ids]
save @n.xdut.xrap.xmbp.nsg13_lv_pmos[ids] @n.xdut.xrap.xmbn.nsg13_lv_nmos[ids]
save @n.xdut.xrap.xm3p.nsg13_lv_pmos[ids] @n.xdut.xrap.xm3n.nsg13_lv_nmos[ids]
save @n.xdut.xdz.xmrp.nsg13_lv_pmos[ids] @n.xdut.xdz.xmrn.nsg13_lv_nmos[ids]

echo "optable: four cycles with zero input, then 40 ns held in amplify"
tran 20p 152.6n

* scale the probes to uA, mV and V
let i_stage1 = 1e6*(abs(@n.xdut.xrap.xm1p.nsg13_lv_pmos[ids]) + abs(@n.xdut.xrap.xmlp.nsg13_lv_pmos[ids]))
let i_stage1n = 1e6*abs(@n.xdut.xrap.xm1n.nsg13_lv_nmos[ids])
let i_stage2p = 1e6*abs(@n.xdut.xrap.xm2p.nsg13_lv_pmos[ids])
let i_stage2n = 1e6*abs(@n.xdut.xrap.xm2n.nsg13_lv_nmos[ids])
let i_dzadd_p = 1e6*abs(@n.xdut.xrap.xmbp.nsg13_lv_pmos[ids])
let i_dzadd_n = 1e6*abs(@n.xdut.xrap.xmbn.nsg13_lv_nmos[ids])
let i_stage3p = 1e6*abs(@n.xdut.xrap.xm3p.nsg13_lv_pmos[ids])
let i_stage3n = 1e6*abs(@n.xdut.xrap.xm3n.nsg13_lv_nmos[ids])
let i_string_p = 1e6*abs(@n.xdut.xdz.xmrp.nsg13_lv_pmos[ids])
let i_string_n = 1e6*abs(@n.xdut.xdz.xmrn.nsg13_lv_nmos[ids])
let v_dz = 1000*(v(xdut.xrap.n2p) - v(xdut.xrap.n2n))
let vsg_stage3p = 1000*(v(xdut.vddr) - v(xdut.xrap.g3p))
let vgs_stage3n = 1000*v(xdut.xrap.g3n)
let i_vdda = -1e6*i(VDDA)
let vout_diff = 1000*(v(voutp) - v(voutn))
let vout_cm = (v(voutp) + v(voutn))/2
let voutp_mv = 1000*v(voutp)

* average the last 5 ns of the hold
echo "optable: averaging 147.6 ns to 152.6 ns"
meas tran i_stage1_ua avg i_stage1 from=147.6n to=152.6n
meas tran i_stage1n_ua avg i_stage1n from=147.6n to=152.6n
meas tran i_stage2p_ua avg i_stage2p from=147.6n to=152.6n
meas tran i_stage2n_ua avg i_stage2n from=147.6n to=152.6n
* the smaller half of stage 2, for the project row on its current at ss_cold
let i_stage2_ua = i_stage2p_ua
if i_stage2n_ua < i_stage2_ua
  let i_stage2_ua = i_stage2n_ua
end
echo "i_stage2_ua = $&i_stage2_ua"
meas tran i_dzadd_p_ua avg i_dzadd_p from=147.6n to=152.6n
meas tran i_dzadd_n_ua avg i_dzadd_n from=147.6n to=152.6n
meas tran i_stage3p_ua avg i_stage3p from=147.6n to=152.6n
meas tran i_stage3n_ua avg i_stage3n from=147.6n to=152.6n
meas tran v_dz_mv avg v_dz from=147.6n to=152.6n
meas tran vsg_stage3p_mv avg vsg_stage3p from=147.6n to=152.6n
meas tran vgs_stage3n_mv avg vgs_stage3n from=147.6n to=152.6n
meas tran i_dzstring_p_ua avg i_string_p from=147.6n to=152.6n
meas tran i_dzstring_n_ua avg i_string_n from=147.6n to=152.6n
meas tran vddr_v avg v(xdut.vddr) from=147.6n to=152.6n
meas tran vcmb_v avg v(xdut.vcmb) from=147.6n to=152.6n
meas tran i_vdda_ua avg i_vdda from=147.6n to=152.6n
meas tran vout_diff_mv avg vout_diff from=147.6n to=152.6n
meas tran vout_cm_v avg vout_cm from=147.6n to=152.6n

* flag a limit cycle, which makes the averages above meaningless as idle figures
meas tran vout_pp_mv pp voutp_mv from=147.6n to=152.6n

* repeat stage 3 ten ns earlier to show the hold has settled
meas tran i_stage3n_early_ua avg i_stage3n from=137.6n to=142.6n

* take the trip point over the last ns of phase 1, before CLK rises at 112.5 ns
meas tran vtrip_v avg v(xdut.sump) from=111.4n to=112.4n
.endc
.end
