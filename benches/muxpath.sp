ceres_port_mux path resistance, off-path droop and port loading

* SUPPLIES
VDD vdd 0 {vdd}
VREF2 vref2 0 {vref2}
VON sel_on 0 {vdd}
VOFF sel_off 0 0

* ARRAY OR HI, 32 SEPARATE UNITS
.subckt mim32 top bottom
XC0 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC3 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC5 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC6 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC7 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC8 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC9 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC10 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC11 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC12 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC13 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC14 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC15 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC16 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC17 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC18 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC19 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC20 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC21 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC22 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC23 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC24 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC25 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC26 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC27 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC28 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC29 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC30 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC31 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
.ends

* PATH RESISTANCE
* Each path is on in one of three instances, with its far end on the swept source and 1 uA drawn
* out of its P end. Resistance is (V(far) - V(P)) / 1 uA at each step of the dc sweep, and the
* drop stays under 3 mV, so the figure is the small-signal on resistance.
VFAR far 0 0.9
XR0 vdd 0 sel_on sel_off sel_off sel_off sel_on sel_off sel_off sel_off sel_on far far far far far r0p0 r0p1 r0p2 xr0_top0 xr0_top1 xr0_top2 xr0_q0 xr0_q1 xr0_q2 ceres_port_mux
XR1 vdd 0 sel_off sel_on sel_off sel_off sel_off sel_on sel_on sel_off sel_off far far far far far r1p0 r1p1 r1p2 xr1_top0 xr1_top1 xr1_top2 xr1_q0 xr1_q1 xr1_q2 ceres_port_mux
XR2 vdd 0 sel_off sel_off sel_on sel_on sel_off sel_off sel_off sel_on sel_off far far far far far r2p0 r2p1 r2p2 xr2_top0 xr2_top1 xr2_top2 xr2_q0 xr2_q1 xr2_q2 ceres_port_mux
IR0P0 r0p0 0 1u
IR0P1 r0p1 0 1u
IR0P2 r0p2 0 1u
IR1P0 r1p0 0 1u
IR1P1 r1p1 0 1u
IR1P2 r1p2 0 1u
IR2P0 r2p0 0 1u
IR2P1 r2p1 0 1u
IR2P2 r2p2 0 1u
BRHIGH r_high 0 V='1e6*(v(far) - min(min(min(v(r0p0), v(r0p1)), min(v(r0p2), v(r1p0))), min(min(v(r1p1), v(r1p2)), min(min(v(r2p0), v(r2p1)), v(r2p2)))))'
BRLOW r_low 0 V='1e6*(v(far) - max(max(max(v(r0p0), v(r0p1)), max(v(r0p2), v(r1p0))), max(max(v(r1p1), v(r1p2)), max(max(v(r2p0), v(r2p1)), v(r2p2)))))'

* OFF-PATH DROOP
* HI0 and UP float on their own 32 units from their initial condition, with every path off and
* the middle nodes at their dc balance. Every P moves 0.3 V away at 2 ns and is held there.
* Droop is read from 5 ns to 55 ns, after the middle nodes have taken the step, and the step
* coupled through the off paths is read across it.
VUPPER upper 0 1.2
VLOWER lower 0 0.9
VRISE rise 0 PWL(0 0.9 2n 0.9 2.1n 1.2)
VFALL fall 0 PWL(0 1.2 2n 1.2 2.1n 0.9)
XDL vdd 0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off dl_hi0 lower lower dl_up lower rise rise rise xdl_top0 xdl_top1 xdl_top2 xdl_q0 xdl_q1 xdl_q2 ceres_port_mux
XDLHI dl_hi0 vref2 mim32
XDLUP dl_up vref2 mim32
XDH vdd 0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off dh_hi0 upper upper dh_up upper fall fall fall xdh_top0 xdh_top1 xdh_top2 xdh_q0 xdh_q1 xdh_q2 ceres_port_mux
XDHHI dh_hi0 vref2 mim32
XDHUP dh_up vref2 mim32
.ic v(dl_hi0)=0.9 v(dl_up)=0.9 v(dh_hi0)=1.2 v(dh_up)=1.2

* HI0 TO UP HANDOVER
* P0 starts on HI0 (1.2 V), moves to UP (0.95 V) at 11 ns and is released at 21 ns.
VT0 tsel0 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
VT1 tsel1 0 PWL(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0)
XT vdd 0 tsel0 tsel1 sel_off sel_off sel_off sel_off sel_off sel_off sel_off t_hi0 upper upper t_up upper t_p0 t_p1 t_p2 xt_top0 xt_top1 xt_top2 xt_q0 xt_q1 xt_q2 ceres_port_mux
XTHI t_hi0 vref2 mim32
XTUP t_up vref2 mim32
CT0 t_p0 0 30f $ comparator input
CT1 t_p1 0 30f $ comparator input
CT2 t_p2 0 30f $ comparator input
.ic v(t_hi0)=1.2 v(t_up)=0.95
BTDIFF t_diff 0 V='abs(v(t_p0) - v(t_up))'

* ADDED CAPACITANCE
* Each instance drives one node with 1 V of ac at 1 MHz and holds the others at ac ground, and
* C = -Im(I)/(2 pi f). Every node sits at 1.2 V, then at 0.9 V for the _low figures. The port2
* instances drive P0 through one path that is on, with its far node floating, so they include
* the path's channel, its middle node and the far end's loading.
VCBIAS cbias 0 1.2
VCHI c_hi 0 DC 1.2 AC 1
VCUP c_up 0 DC 1.2 AC 1
VCDOWN c_down 0 DC 1.2 AC 1
VCP c_p 0 DC 1.2 AC 1
VCPHI c_ph 0 DC 1.2 AC 1
VCPUP c_pu 0 DC 1.2 AC 1
XCHI vdd 0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off c_hi cbias cbias cbias cbias cbias cbias cbias xchi_top0 xchi_top1 xchi_top2 xchi_q0 xchi_q1 xchi_q2 ceres_port_mux
XCUP vdd 0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off cbias cbias cbias c_up cbias cbias cbias cbias xcup_top0 xcup_top1 xcup_top2 xcup_q0 xcup_q1 xcup_q2 ceres_port_mux
XCDOWN vdd 0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off cbias cbias cbias cbias c_down cbias cbias cbias xcdown_top0 xcdown_top1 xcdown_top2 xcdown_q0 xcdown_q1 xcdown_q2 ceres_port_mux
XCP vdd 0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off cbias cbias cbias cbias cbias c_p cbias cbias xcp_top0 xcp_top1 xcp_top2 xcp_q0 xcp_q1 xcp_q2 ceres_port_mux
XCPHI vdd 0 sel_on sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off ph_hi0 cbias cbias cbias cbias c_ph cbias cbias xcphi_top0 xcphi_top1 xcphi_top2 xcphi_q0 xcphi_q1 xcphi_q2 ceres_port_mux
XCPUP vdd 0 sel_off sel_on sel_off sel_off sel_off sel_off sel_off sel_off sel_off cbias cbias cbias pu_up cbias c_pu cbias cbias xcpup_top0 xcpup_top1 xcpup_top2 xcpup_q0 xcpup_q1 xcpup_q2 ceres_port_mux

* SAVED NODES
.save v(far) v(r_high) v(r_low)
.save v(dl_hi0) v(dl_up) v(dh_hi0) v(dh_up)
.save v(t_hi0) v(t_up) v(t_p0) v(t_diff)
.save i(vchi) i(vcup) i(vcdown) i(vcp) i(vcphi) i(vcpup)

.control
dc VFAR 0.9 1.2 0.01
meas dc path_max_ohm max v(r_high)
meas dc path_min_ohm min v(r_low)
let spread = path_max_ohm - path_min_ohm
echo "path_spread_ohm = $&spread"

tran 20p 60n 0 100p
meas tran dl_hi_start find v(dl_hi0) at=5n
meas tran dl_hi_end find v(dl_hi0) at=55n
meas tran dl_up_start find v(dl_up) at=5n
meas tran dl_up_end find v(dl_up) at=55n
meas tran dh_hi_start find v(dh_hi0) at=5n
meas tran dh_hi_end find v(dh_hi0) at=55n
meas tran dh_up_start find v(dh_up) at=5n
meas tran dh_up_end find v(dh_up) at=55n
let droop_low = 1e3*max(abs(dl_hi_end - dl_hi_start), abs(dl_up_end - dl_up_start))
let droop_high = 1e3*max(abs(dh_hi_end - dh_hi_start), abs(dh_up_end - dh_up_start))
let droop = max(droop_low, droop_high)
echo "droop_low_mv = $&droop_low"
echo "droop_high_mv = $&droop_high"
echo "droop_mv = $&droop"
meas tran dl_hi_before find v(dl_hi0) at=1.9n
meas tran dl_up_before find v(dl_up) at=1.9n
let coupled_hi = 1e3*(dl_hi_start - dl_hi_before)
let coupled_up = 1e3*(dl_up_start - dl_up_before)
echo "coupled_hi_mv = $&coupled_hi"
echo "coupled_up_mv = $&coupled_up"
meas tran settle_s when v(t_diff)=0.5m fall=1 td=11n
let settle = (settle_s - 11.05n)*1e9
echo "settle_ns = $&settle"
meas tran t_p0_on find v(t_p0) at=20.9n
meas tran t_p0_off find v(t_p0) at=25n
meas tran t_up_on find v(t_up) at=20.9n
meas tran t_up_off find v(t_up) at=25n
let release_p0 = 1e3*(t_p0_off - t_p0_on)
let release_up = 1e3*(t_up_off - t_up_on)
echo "release_p0_mv = $&release_p0"
echo "release_up_mv = $&release_up"

ac lin 1 1meg 1meg
let c_hi = -1e15*imag(i(vchi))/(2*pi*1e6)
let c_up = -1e15*imag(i(vcup))/(2*pi*1e6)
let c_down = -1e15*imag(i(vcdown))/(2*pi*1e6)
let c_p = -1e15*imag(i(vcp))/(2*pi*1e6)
let c_port2_hi = -1e15*imag(i(vcphi))/(2*pi*1e6)
let c_port2_up = -1e15*imag(i(vcpup))/(2*pi*1e6)
echo "c_hi_ff = $&c_hi"
echo "c_up_ff = $&c_up"
echo "c_down_ff = $&c_down"
echo "c_p_ff = $&c_p"
echo "c_port2_hi_ff = $&c_port2_hi"
echo "c_port2_up_ff = $&c_port2_up"

alter vcbias dc = 0.9
alter vchi dc = 0.9
alter vcup dc = 0.9
alter vcdown dc = 0.9
alter vcp dc = 0.9
alter vcphi dc = 0.9
alter vcpup dc = 0.9
ac lin 1 1meg 1meg
let c_hi_low = -1e15*imag(i(vchi))/(2*pi*1e6)
let c_p_low = -1e15*imag(i(vcp))/(2*pi*1e6)
let c_port2_hi_low = -1e15*imag(i(vcphi))/(2*pi*1e6)
let c_port2_up_low = -1e15*imag(i(vcpup))/(2*pi*1e6)
echo "c_hi_low_ff = $&c_hi_low"
echo "c_p_low_ff = $&c_p_low"
echo "c_port2_hi_low_ff = $&c_port2_hi_low"
echo "c_port2_up_low_ff = $&c_port2_up_low"
.endc

.end
