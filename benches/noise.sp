* ceres_comparator input noise estimate from .noise

* ngspice devices make no noise in a transient, so this is an estimate: the input-referred
* density at the start of evaluation, integrated up to 1/(2 Tint), where Tint is the
* integration time of the first stage taken from a transient of a second copy.

.param cm=1.2
.param period=6.6667n

.options klu=0

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0

* NOISE COPY, EVALUATING
* The inductors hold the integrating nodes at VDD in the operating point, as at the start
* of evaluation, and are open at every analysed frequency.
VINP inp 0 DC {cm} AC 1
VINN inn 0 DC {cm}
XNOISE vdd vss inp inn vdd outp_n outn_n ceres_comparator
LHOLDP vdd xnoise.dip 1
LHOLDN vdd xnoise.din 1
XLQ outp_n qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
XLQB outn_n q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1
CWP outp_n 0 5f $ estimated wire
CWN outn_n 0 5f $ estimated wire

* TIMING COPY, CLOCKED AS IN THE CORE
VCLKN clkn_src 0 PULSE(0 {vdd} {period/2-50p} 100p 100p {period/2-100p} {period})
RCLKN clkn_src clkn 50
XGATE clkn vdd vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_2
VTIMEP tinp_src 0 {cm}
RTIMEP tinp_src tinp 1k
CTIMEP tinp 0 250f
VTIMEN tinn_src 0 {cm}
RTIMEN tinn_src tinn 1k
CTIMEN tinn 0 250f
XTIME vdd vss tinp tinn gclk toutp_n toutn_n ceres_comparator
XTLQ toutp_n tqb vss vss vdd vdd tq sky130_fd_sc_hd__nand2_1
XTLQB toutn_n tq vss vss vdd vdd tqb sky130_fd_sc_hd__nand2_1
CTWP toutp_n 0 5f $ estimated wire
CTWN toutn_n 0 5f $ estimated wire

.control
let worst = 0
foreach level 1.2 0.9
  alterparam cm=$level
  reset

  * integration time: clock edge to the integrating nodes at mid-supply
  save v(vdd) v(gclk) v(xtime.dip) v(xtime.din)
  tran 5p 8n
  let supply = v(vdd)[0]
  set half = $&supply
  let half = $half / 2
  set half = $&half
  let integrating = (v(xtime.dip) + v(xtime.din)) / 2
  meas tran tint_s trig v(gclk) val=$half rise=1 targ integrating val=$half fall=1 td=3n
  let bandwidth = 1 / (2 * tint_s)
  set bandwidth = $&bandwidth

  * input-referred noise from 1 MHz to the decision bandwidth
  save all
  noise v(xnoise.dip, xnoise.din) vinp dec 50 1e6 $bandwidth
  let noise_mv = 1000 * inoise_total
  echo "noise_at_cm_mv = $&noise_mv"
  if noise_mv > worst
    let worst = noise_mv
  end
  set worst = $&worst
  destroy all
  let worst = $worst
end
echo "input_noise_mv = $&worst"
.endc

.end
