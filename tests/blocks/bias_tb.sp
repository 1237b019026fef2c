* Bias cell testbench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../circuits/bias.spice

* supply through package inductance and resistance
VSUP SUP 0 {vdd}
LSUP SUP SUPR 1n
RSUP SUPR VDDA 0.2
VSSA VSSA 0 0

* power up at 20 ns, power down at 400 ns
VPWR PWR_EN 0 PWL(0 0 20n 0 20.1n {vdd} 400n {vdd} 400.1n 0)

XBIAS VDDA VDDR VCMB VOUTP VOUTN PWR_EN VSSA bias

* VDDR decoupling, ring amplifier average load and stage 3 slewing at 300 ns
XCDEC VDDR VSSA cap_cmim w=51.6u l=51.6u
RLOAD VDDR VSSA {vdd/0.6m}
ISLEW VDDR VSSA PULSE(0 0.6m 300n 0.1n 0.1n 1.4n 1u)

* outputs at the ends of their swing while powered
VOUTPS OUTPS 0 0.85
VOUTNS OUTNS 0 0.35
SOUTP OUTPS VOUTP PWR_EN 0 SWOUT
SOUTN OUTNS VOUTN PWR_EN 0 SWOUT
.model SWOUT SW vt=0.5 vh=0.05 ron=100 roff=1e12

.options method=gear reltol=1e-4
.tran 20p 1000n

.control
set num_threads=1
save v(vdda) v(vddr) v(vcmb) v(voutp) v(voutn) i(vsup) i(voutps) i(voutns)
echo "bias_tb: running transient"
run
let isup = -i(vsup)
let drop = v(vdda) - v(vddr)
meas tran vdd_v find v(vdda) at=10n
let v10 = 0.1*vdd_v
let v90 = 0.9*vdd_v

echo "bias_tb: turn-on"
meas tran t10 when v(vddr)=$&v10 rise=1
meas tran t90 when v(vddr)=$&v90 rise=1
meas tran i_peak max isup from=20n to=200n
meas tran vdda_min min v(vdda) from=20n to=200n
let rise_ns = 1e9*(t90 - t10)
let delay_ns = 1e9*(t90 - 20n)
let peak_ma = 1e3*i_peak
let dip_mv = 1e3*(vdd_v - vdda_min)

echo "bias_tb: powered"
meas tran drop_v find drop at=299n
meas tran vddr_pre find v(vddr) at=299.9n
meas tran vddr_min min v(vddr) from=300n to=305n
meas tran vcmb_v find v(vcmb) at=299n
meas tran i_on avg isup from=250n to=299n
meas tran vddr_on find v(vddr) at=299n
meas tran i_clamp_p avg i(voutps) from=250n to=299n
meas tran i_clamp_n avg i(voutns) from=250n to=299n
let drop_mv = 1e3*drop_v
let droop_mv = 1e3*(vddr_pre - vddr_min)
let own_ua = 1e6*(i_on - vddr_on*0.6m/vdd_v)
let clamp_na = 1e9*max(abs(i_clamp_p), abs(i_clamp_n))

echo "bias_tb: power-down, average of 10 cycles after 300 ns"
meas tran i_pd avg isup from=700n to=950n
meas tran vddr_pd max v(vddr) from=700n to=950n
meas tran vcmb_pd max v(vcmb) from=700n to=950n
meas tran voutp_pd max v(voutp) from=700n to=950n
let pd_ua = 1e6*i_pd
let vddr_pd_mv = 1e3*vddr_pd
let vcmb_pd_mv = 1e3*vcmb_pd
let vout_pd_mv = 1e3*voutp_pd

echo "rise_ns        $&rise_ns"
echo "delay_ns       $&delay_ns"
echo "peak_ma        $&peak_ma"
echo "dip_mv         $&dip_mv"
echo "drop_mv        $&drop_mv"
echo "droop_mv       $&droop_mv"
echo "vcmb_v         $&vcmb_v"
echo "own_ua         $&own_ua"
echo "clamp_na       $&clamp_na"
echo "pd_ua          $&pd_ua"
echo "vddr_pd_mv     $&vddr_pd_mv"
echo "vcmb_pd_mv     $&vcmb_pd_mv"
echo "vout_pd_mv     $&vout_pd_mv"
if rise_ns > 10 and delay_ns < 100 and peak_ma < 5 and drop_mv < 10 and droop_mv < 50 and clamp_na < 20 and pd_ua < 2.5 and vddr_pd_mv < 10 and vcmb_pd_mv < 10 and vout_pd_mv < 10
  echo "bias_tb: PASS"
else
  echo "bias_tb: FAIL"
end
.endc
.end
