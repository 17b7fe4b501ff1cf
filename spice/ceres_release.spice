
.subckt ceres_release VDD VSS VCM PHASE ENABLE NODE
* The stage-1 top plate, Hi and the stage-2 top plate are each released by this one cell, so every port
* carries the same injected charge in both phases.
XGATE PHASE ENABLE VSS VSS VDD VDD GATE sky130_fd_sc_hd__nand2_4          $ clock phase on A, the faster input
XM NODE GATE VCM VDD sky130_fd_pr__pfet_01v8_lvt w=27 l=0.35 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ about 280 ohm at ss: the top plate lags VCM by R times its whole node capacitance

* CHARGE CANCELLATION
* A half-width dummy turns on as the switch turns off and takes back about the half of the channel charge
* that a fast release leaves on the node, so the pedestal shrinks and depends less on the node's impedance.
XINV GATE VSS VSS VDD VDD GATE_B sky130_fd_sc_hd__inv_2
XMD NODE GATE_B NODE VDD sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ half the switch width

CWGATE GATE VSS 2f                                                        $ estimated wire
CWGATEB GATE_B VSS 2f                                                     $ estimated wire
.ends ceres_release
