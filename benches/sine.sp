ceres-twostep whole circuit converting a 48-sample sine

* STIMULUS
* 48 samples at 50 MS/s hold 17 cycles of the input, -0.1 dBFS around mid-scale.
.param fclk=150e6 tclk={1/fclk} fsig={17/48*fclk/3}
.param amp={0.6*10**(-0.1/20)} vmid=0.9 phase=-1.18353
* RST_N rises before rising edge 2, so sample 0 is taken on edge 7 (edge 0 at half a period).
.param trst={2*tclk} tstop={trst + 167*tclk}
.param tpow={trst + 17*tclk} tpow_end={tpow + 36*3*tclk}

* WHOLE CIRCUIT
.include ceres_fixture.inc
.include ceres_vss_bonds.inc

* INPUT
VSIG vin_src 0 sin({vmid} {amp} {fsig} 0 0 {phase*360/6.283185307})
RSIG vin_src vin_pin 100

* POWER
.meas tran ivdd avg i(VVDD) from={tpow} to={tpow_end}
.meas tran iref1 avg i(VREF1) from={tpow} to={tpow_end}
.meas tran iref2 avg i(VREF2) from={tpow} to={tpow_end}
.meas tran power_mw param='-(ivdd*vdd + iref1*vref1 + iref2*vref2)*1e3'

.option klu
.tran 20p {tstop} 0 50p
.control
set xtrtol=7
save v(vin_src) v(clk_pin) v(vref1_pin) v(vss_pin) v(dvalid) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xcore.xs1_0.xrt.gate) v(xcore.xs1_1.xrt.gate) v(xcore.xs1_2.xrt.gate)
+ v(xcore.xs1_0.bottom_msb) v(xcore.xs1_1.bottom_msb) v(xcore.xs1_2.bottom_msb)
+ v(xcore.xs1_0.bottom_lsb) v(xcore.xs1_1.bottom_lsb) v(xcore.xs1_2.bottom_lsb)
+ v(xcore.xs1_0.bottom_offset) v(xcore.xs1_1.bottom_offset) v(xcore.xs1_2.bottom_offset)
+ v(xcore.top0) v(xcore.top1) v(xcore.top2) v(xcore.vcm)
+ i(VVDD) i(VREF1) i(VREF2)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sine.dat v(vin_src) v(clk_pin) v(vref1_pin) v(vss_pin) v(dvalid) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xcore.xs1_0.xrt.gate) v(xcore.xs1_1.xrt.gate) v(xcore.xs1_2.xrt.gate)
+ v(xcore.xs1_0.bottom_msb) v(xcore.xs1_1.bottom_msb) v(xcore.xs1_2.bottom_msb)
+ v(xcore.xs1_0.bottom_lsb) v(xcore.xs1_1.bottom_lsb) v(xcore.xs1_2.bottom_lsb)
+ v(xcore.xs1_0.bottom_offset) v(xcore.xs1_1.bottom_offset) v(xcore.xs1_2.bottom_offset)
+ v(xcore.top0) v(xcore.top1) v(xcore.top2) v(xcore.vcm)
rusage all
* Batch mode would otherwise run the transient a second time after this block.
quit
.endc
.end
