* Pitra sequencer in kit cells
.include build/sequencer/pitra_sequencer_cells.spice
.include circuits/pitra.spice

* Stand-in core with gate loads
.subckt pitra_core VINP VINN VOUTP VOUTN VCM CLK PWR_EN AZ_HOLD VDDA VSSA
Rout_p VOUTP VSSA 100k
Rout_n VOUTN VSSA 100k
Rin_p VINP VCM 100k
Rin_n VINN VCM 100k
Cclk CLK VSSA 50f
Cpwr_en PWR_EN VSSA 200f
Caz_hold AZ_HOLD VSSA 200f
.ends pitra_core

* Supplies ramp up over 200 ns
VDDA vdda 0 pwl(0 0 200n {vdd})
VSSA vssa 0 0
VDDD vddd 0 pwl(0 0 200n {vddd})
VSSD vssd 0 0

* Analog inputs at the common mode
VCM vcm_source 0 {vdd/2}
Rcm vcm_source vcm 50
Rinp vcm vinp 50
Rinn vcm vinn 50

* Clock at 40 MHz, rising edges cross at 12.55 ns + k x 25 ns
VCLK clk_source 0 pulse(0 {vddd} 12.5n 100p 100p 12.4n 25n)
Rclk clk_source clk 50

* Reset and power-down
* Reset is held through the ramp and released with PD high at 300 ns. PD falls
* at 400 ns in a sample phase, rises at 805 ns and falls at 1020 ns in an
* amplify phase. Reset is pulsed from 1405 ns to 1507 ns with PD low.
VRST rst_source 0 pwl(0 0 300n 0 300.1n {vddd} 1405n {vddd} 1405.1n 0 1507n 0 1507.1n {vddd})
Rrst rst_source rst_n 50
VPD pd_source 0 pwl(0 {vddd} 400n {vddd} 400.1n 0 805n 0 805.1n {vddd} 1020n {vddd} 1020.1n 0)
Rpd pd_source pd 50

* Device under test
Xdut vinp vinn voutp voutn vcm clk pd rst_n ready vdda vssa vddd vssd pitra
Cready ready vssa 50f

.save v(clk) v(pd) v(rst_n) v(ready) v(vddd) v(xdut.pwr_en) v(xdut.az_hold) i(VDDD)

.control
set num_threads=1
option method=gear reltol=1e-4
echo "sequencer_cells: transient"
tran 50p 1850n

* Take the logic threshold from the settled supply
meas tran supply find v(vddd) at=1800n
let half = supply / 2
let period = 25n
echo "sequencer_cells: measuring at vddd $&supply V"

* Hold through the supply ramp and reset
meas tran ramp_pwr_en max v(xdut.pwr_en) from=0 to=395n
meas tran ramp_ready max v(ready) from=0 to=395n
meas tran ramp_az_hold min v(xdut.az_hold) from=210n to=395n
let ramp_pwr_en_mv = ramp_pwr_en * 1000
let ramp_ready_mv = ramp_ready * 1000
let ramp_az_hold_drop_mv = (supply - ramp_az_hold) * 1000

* Count clock edges from the power-down release
meas tran wake_clk when v(clk)=$&half rise=1 td=400.1n
meas tran wake_pwr_en when v(xdut.pwr_en)=$&half rise=1 td=400.1n
meas tran wake_az_hold when v(xdut.az_hold)=$&half fall=1 td=400.1n
meas tran wake_ready when v(ready)=$&half rise=1 td=400.1n
let pwr_en_edges = floor((wake_pwr_en - wake_clk) / period) + 1
let az_hold_edges = floor((wake_az_hold - wake_clk) / period) + 1
let ready_edges = floor((wake_ready - wake_clk) / period) + 1

* Force the outputs at once when PD rises
meas tran pd_rise when v(pd)=$&half rise=1 td=700n
meas tran pd_pwr_en when v(xdut.pwr_en)=$&half fall=1 td=700n
meas tran pd_az_hold when v(xdut.az_hold)=$&half rise=1 td=700n
meas tran pd_ready when v(ready)=$&half fall=1 td=700n
let pd_latest = pd_pwr_en
if pd_az_hold > pd_latest
  let pd_latest = pd_az_hold
end
if pd_ready > pd_latest
  let pd_latest = pd_ready
end
let pd_response_ns = (pd_latest - pd_rise) * 1e9

* Hold the forced levels during power-down
meas tran pd_pwr_en_max max v(xdut.pwr_en) from=810n to=1015n
meas tran pd_ready_max max v(ready) from=810n to=1015n
meas tran pd_az_hold_min min v(xdut.az_hold) from=810n to=1015n
let pd_pwr_en_mv = pd_pwr_en_max * 1000
let pd_ready_mv = pd_ready_max * 1000
let pd_az_hold_drop_mv = (supply - pd_az_hold_min) * 1000

* Count again after a release in the amplify phase
meas tran amp_clk when v(clk)=$&half rise=1 td=1020.1n
meas tran amp_ready when v(ready)=$&half rise=1 td=1020.1n
let amp_ready_edges = floor((amp_ready - amp_clk) / period) + 1

* Force the outputs at once when RST_N falls
meas tran rst_fall when v(rst_n)=$&half fall=1 td=1300n
meas tran rst_pwr_en when v(xdut.pwr_en)=$&half fall=1 td=1300n
meas tran rst_az_hold when v(xdut.az_hold)=$&half rise=1 td=1300n
meas tran rst_ready when v(ready)=$&half fall=1 td=1300n
let rst_latest = rst_pwr_en
if rst_az_hold > rst_latest
  let rst_latest = rst_az_hold
end
if rst_ready > rst_latest
  let rst_latest = rst_ready
end
let rst_response_ns = (rst_latest - rst_fall) * 1e9
meas tran rst_pwr_en_max max v(xdut.pwr_en) from=1410n to=1505n
meas tran rst_ready_max max v(ready) from=1410n to=1505n
meas tran rst_az_hold_min min v(xdut.az_hold) from=1410n to=1505n
let rst_pwr_en_mv = rst_pwr_en_max * 1000
let rst_ready_mv = rst_ready_max * 1000
let rst_az_hold_drop_mv = (supply - rst_az_hold_min) * 1000

* Count from a reset release with PD low
meas tran reset_clk when v(clk)=$&half rise=1 td=1507.1n
meas tran reset_pwr_en when v(xdut.pwr_en)=$&half rise=1 td=1507.1n
meas tran reset_az_hold when v(xdut.az_hold)=$&half fall=1 td=1507.1n
meas tran reset_ready when v(ready)=$&half rise=1 td=1507.1n
let reset_pwr_en_edges = floor((reset_pwr_en - reset_clk) / period) + 1
let reset_az_hold_edges = floor((reset_az_hold - reset_clk) / period) + 1
let reset_ready_edges = floor((reset_ready - reset_clk) / period) + 1

* Time the buffered edges at the core
let low = 0.1 * supply
let high = 0.9 * supply
meas tran pwr_en_10 when v(xdut.pwr_en)=$&low rise=1 td=400.1n
meas tran pwr_en_90 when v(xdut.pwr_en)=$&high rise=1 td=400.1n
meas tran az_hold_90 when v(xdut.az_hold)=$&high fall=1 td=400.1n
meas tran az_hold_10 when v(xdut.az_hold)=$&low fall=1 td=400.1n
let pwr_en_rise_ns = (pwr_en_90 - pwr_en_10) * 1e9
let az_hold_fall_ns = (az_hold_10 - az_hold_90) * 1e9

* Take the VDDD current in power-down, CLK running
meas tran pd_vddd avg i(VDDD) from=830n to=1005n
let pd_vddd_ua = -1e6 * pd_vddd

* Compare with the expected sequence
let failures = 0
let failures = failures + (pwr_en_edges ne 2) + (az_hold_edges ne 10) + (ready_edges ne 14)
let failures = failures + (amp_ready_edges ne 14)
let failures = failures + (reset_pwr_en_edges ne 2) + (reset_az_hold_edges ne 10) + (reset_ready_edges ne 14)
let failures = failures + (ramp_pwr_en_mv gt 50) + (ramp_ready_mv gt 50) + (ramp_az_hold_drop_mv gt 50)
let failures = failures + (pd_pwr_en_mv gt 50) + (pd_ready_mv gt 50) + (pd_az_hold_drop_mv gt 50)
let failures = failures + (rst_pwr_en_mv gt 50) + (rst_ready_mv gt 50) + (rst_az_hold_drop_mv gt 50)
* Forced outputs and buffered edges must end well inside a 12.5 ns phase, so
* 2 ns is allowed. The cells' asynchronous clear takes about 1.3 ns at ss_cold.
let failures = failures + (pd_response_ns gt 2) + (rst_response_ns gt 2)
let failures = failures + (pwr_en_rise_ns gt 2) + (az_hold_fall_ns gt 2)

* Report the figures
echo "pwr_en_edges = $&pwr_en_edges"
echo "az_hold_edges = $&az_hold_edges"
echo "ready_edges = $&ready_edges"
echo "amp_ready_edges = $&amp_ready_edges"
echo "reset_pwr_en_edges = $&reset_pwr_en_edges"
echo "reset_az_hold_edges = $&reset_az_hold_edges"
echo "reset_ready_edges = $&reset_ready_edges"
echo "ramp_pwr_en_mv = $&ramp_pwr_en_mv"
echo "ramp_ready_mv = $&ramp_ready_mv"
echo "ramp_az_hold_drop_mv = $&ramp_az_hold_drop_mv"
echo "pd_pwr_en_mv = $&pd_pwr_en_mv"
echo "pd_ready_mv = $&pd_ready_mv"
echo "pd_az_hold_drop_mv = $&pd_az_hold_drop_mv"
echo "pd_response_ns = $&pd_response_ns"
echo "rst_pwr_en_mv = $&rst_pwr_en_mv"
echo "rst_ready_mv = $&rst_ready_mv"
echo "rst_az_hold_drop_mv = $&rst_az_hold_drop_mv"
echo "rst_response_ns = $&rst_response_ns"
echo "pwr_en_rise_ns = $&pwr_en_rise_ns"
echo "az_hold_fall_ns = $&az_hold_fall_ns"
echo "pd_vddd_ua = $&pd_vddd_ua"
echo "failures = $&failures"
.endc

.end
