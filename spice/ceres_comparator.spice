
.subckt ceres_comparator VDD VSS INP INN CLK OUTP_N OUTN_N

* LATCH CLOCK PHASE
XMCN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the latch tail on fast
XMCP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-off edge is not critical

* FIRST STAGE
XMT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ starved tail for pair gain of about 12, decision near 1 ns at ss
XM1 DIP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 um2 a side, 1.7 mV pair sigma; W/L 40 for gm/I
XM2 DIN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XM1
XMR1 DIP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, the high phase leaves ample reset time
XMR2 DIN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches XMR1

* SECOND STAGE
* The latch PMOS race against XMI1 and XMI2 while the first stage integrates, so their
* mismatch reaches the input divided only by the first-stage gain. They are kept short
* and strong, which keeps the race short, and wide for area.
XMT2 TAIL2 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds both latch PMOS without starving them
XMI1 LP DIP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6.9 mV sigma, 0.8 mV at the input
XMI2 LN DIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMI1
XMN1 LP LN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ acts after the decision, offset share negligible
XMN2 LN LP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMN1
XMP1 LP LN TAIL2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 7.6 mV sigma, 0.7 mV at the input
XMP2 LN LP TAIL2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMP1

* OUTPUT INVERTERS
XMON1 OUTP_N LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ one nand2_1 input and 5 fF of wire
XMOP1 OUTP_N LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output high in reset
XMON2 OUTN_N LN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ matches XMON1
XMOP2 OUTN_N LN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMOP1

.ends ceres_comparator
